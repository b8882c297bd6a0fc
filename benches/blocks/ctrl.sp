lesam_ctrl block bench: settle count, trim search with a stand-in comparator, held start edge, reading

.include $ROOT/spice/lesam_ctrl.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* stimulus through 1 kOhm
vclk clk_s 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
ven en_s 0 pwl(0 0 5u 0 5.003u {vdd} 152u {vdd} 152.003u 0 160u 0 160.003u {vdd})
vrst rst_s 0 pwl(0 0 2u 0 2.003u {vdd})
vtrim trim_s 0 pwl(0 0 50.2u 0 50.203u {vdd} 60u {vdd} 60.003u 0
+ 170.2u 0 170.203u {vdd} 175u {vdd} 175.003u 0)
vread read_s 0 pwl(0 0 300.2u 0 300.203u {vdd} 305u {vdd} 305.003u 0)
vstress stress_s 0 0
vcode0 code0_s 0 {vdd}
vcode1 code1_s 0 0
vcode2 code2_s 0 {vdd}
vcode3 code3_s 0 0
vcode4 code4_s 0 0
vcode5 code5_s 0 {vdd}

rclk clk_s clk 1k
ren en_s en 1k
rrst rst_s rst_n 1k
rtrim trim_s trim_start 1k
rread read_s read_start 1k
rstress stress_s stress_en 1k
rcode0 code0_s code_in0 1k
rcode1 code1_s code_in1 1k
rcode2 code2_s code_in2 1k
rcode3 code3_s code_in3 1k
rcode4 code4_s code_in4 1k
rcode5 code5_s code_in5 1k
rcmp cmp_l cmp 1k

* input pins as small gate loads
cclk clk 0 5f
cen en 0 5f
crst rst_n 0 5f
ctrim trim_start 0 5f
cread read_start 0 5f
cstress stress_en 0 5f
ccmp cmp 0 5f
ccode0 code_in0 0 5f
ccode1 code_in1 0 5f
ccode2 code_in2 0 5f
ccode3 code_in3 0 5f
ccode4 code_in4 0 5f
ccode5 code_in5 0 5f

xdut vdd vss clk en rst_n trim_start read_start stress_en cmp
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ core_en sense_on c0 c1 c2 c3 c4 c5 xu rd cmp_clk
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 done
+ drift0 drift1 drift2 drift3 drift4 drift5 drift6 read_done range lesam_ctrl

* next-stage loads: dac switch gates (two a unit), reading segment, core switches, comparator clock
cc0 c0 0 20f
cc1 c1 0 30f
cc2 c2 0 50f
cc3 c3 0 90f
cc4 c4 0 170f
cc5 c5 0 330f
cxu xu 0 20f
crd rd 0 330f
ccore core_en 0 60f
csense sense_on 0 20f
ccmpclk cmp_clk 0 30f
cdone done 0 5f
ccodeout0 code_out0 0 5f
ccodeout1 code_out1 0 5f
ccodeout2 code_out2 0 5f
ccodeout3 code_out3 0 5f
ccodeout4 code_out4 0 5f
ccodeout5 code_out5 0 5f
cdrift0 drift0 0 5f
cdrift1 drift1 0 5f
cdrift2 drift2 0 5f
cdrift3 drift3 0 5f
cdrift4 drift4 0 5f
cdrift5 drift5 0 5f
cdrift6 drift6 0 5f
creaddone read_done 0 5f
crange range 0 5f

* stand-in comparator
* reading = offset + (2 code - 63 - xu - 32 rd) x 0.625 mV, sampled on the rising strobe and
* held, as the StrongARM and its SR latch do. The offset rises by 10 mV (8 steps) after the
* second trim, so the reading that follows finds a drift of 8.
voffset offset 0 pwl(0 13.3m 153u 13.3m 154u -22.1m 298u -22.1m 299u -12.1m)
breading reading 0 v = v(offset) + 0.625m * (2 * (u(v(c0) - {vdd/2}) + 2 * u(v(c1) - {vdd/2})
+ + 4 * u(v(c2) - {vdd/2}) + 8 * u(v(c3) - {vdd/2}) + 16 * u(v(c4) - {vdd/2})
+ + 32 * u(v(c5) - {vdd/2})) - 63 - u(v(xu) - {vdd/2}) - 32 * u(v(rd) - {vdd/2}))
asign [reading] [d_sign] sign_bridge
.model sign_bridge adc_bridge in_low=0 in_high=0
astrobe [cmp_clk] [d_strobe] strobe_bridge
.model strobe_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
alatch d_sign d_strobe NULL NULL d_q NULL stand_in_latch
.model stand_in_latch d_dff clk_delay=20n
aq [d_q] [cmp_l] q_bridge
.model q_bridge dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.control
save vdd en core_en trim_start read_start done xu rd cmp_clk c0 c1 c2 c3 c4 c5 offset
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5
+ drift0 drift1 drift2 drift3 drift4 drift5 drift6 read_done range
tran 10n 402u

meas tran supply find v(vdd) at = 1u
let half = supply / 2
meas tran t_en when v(en) = half rise = 1
meas tran t_core when v(core_en) = half rise = 1
meas tran t_trim when v(trim_start) = half rise = 1
meas tran t_done when v(done) = half rise = 1
meas tran t_core2 when v(core_en) = half rise = 2
meas tran t_done2 when v(done) = half rise = 2
meas tran t_read when v(read_start) = half rise = 1
meas tran t_read_done when v(read_done) = half rise = 1
meas tran t_rd_rise when v(rd) = half rise = 1
meas tran t_rd_fall when v(rd) = half fall = 1

* applied code before the trim
* each read starts from -1, so a failed measure leaves a mark, not the last bit
let misread = 0
let code_before_trim = 0
let k = 0
foreach node c0 c1 c2 c3 c4 c5
  let level = -1
  meas tran level find v($node) at = 48u
  let misread = misread + (level lt 0)
  let code_before_trim = code_before_trim + 2^k * (level gt half)
  let k = k + 1
end

* found codes, read from code_out and from the applied code
let found_code = 0
let applied_code = 0
let held_found_code = 0
let k = 0
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code_out$bit) at = 150u
  let misread = misread + (level lt 0)
  let found_code = found_code + 2^k * (level gt half)
  let level = -1
  meas tran level find v(c$bit) at = 150u
  let misread = misread + (level lt 0)
  let applied_code = applied_code + 2^k * (level gt half)
  let level = -1
  meas tran level find v(code_out$bit) at = 300u
  let misread = misread + (level lt 0)
  let held_found_code = held_found_code + 2^k * (level gt half)
  let k = k + 1
end

* reading: drift in two's complement, the code applied again, the trim's outputs untouched
let drift_code = 0
let restored_code = 0
let code_out_after_read = 0
let k = 0
foreach bit 0 1 2 3 4 5 6
  let level = -1
  meas tran level find v(drift$bit) at = 400u
  let misread = misread + (level lt 0)
  let drift_code = drift_code + 2^k * (level gt half)
  let k = k + 1
end
let drift_code = drift_code - 128 * (drift_code ge 64)
let k = 0
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(c$bit) at = 400u
  let misread = misread + (level lt 0)
  let restored_code = restored_code + 2^k * (level gt half)
  let level = -1
  meas tran level find v(code_out$bit) at = 400u
  let misread = misread + (level lt 0)
  let code_out_after_read = code_out_after_read + 2^k * (level gt half)
  let k = k + 1
end
meas tran read_done_level find v(read_done) at = 400u
meas tran range_level find v(range) at = 400u
meas tran done_after_read find v(done) at = 400u
meas tran xu_after_read find v(xu) at = 400u
meas tran strobes_read integ v(cmp_clk) from = 298u to = 402u

meas tran done_after_disable find v(done) at = 158u
meas tran xu_after_search find v(xu) at = 150u
meas tran strobes_first integ v(cmp_clk) from = 40u to = 150u

* nearest codes to the stand-in offsets
let step = 1.25m
let nearest_code = floor((31.5 * step - 13.3m) / step + 0.5)
let held_nearest_code = floor((31.5 * step + 22.1m) / step + 0.5)
let code_error = abs(found_code - nearest_code)
let held_code_error = abs(held_found_code - held_nearest_code)
let applied_error = abs(applied_code - found_code)
let read_nearest_code = floor((31.5 * step + 12.1m) / step + 16 + 0.5)
let expected_drift = held_nearest_code + 16 - read_nearest_code
let drift_error = abs(drift_code - expected_drift)
let restored_code_error = abs(restored_code - held_found_code)
let code_out_read_change = abs(code_out_after_read - held_found_code)

let core_en_delay_us = (t_core - t_en) * 1e6
let search_us = (t_done - t_trim) * 1e6
let held_search_us = (t_done2 - t_core2) * 1e6
let strobe_count = strobes_first / (supply * 500n)
let done_cleared = done_after_disable lt half
let xu_cleared = xu_after_search lt half
let read_us = (t_read_done - t_read) * 1e6
let rd_us = (t_rd_fall - t_rd_rise) * 1e6
let read_strobe_count = strobes_read / (supply * 500n)
let read_done_set = read_done_level gt half
let range_set = range_level gt half
let done_kept = done_after_read gt half
let xu_cleared_after_read = xu_after_read lt half

echo "misread_bits = $&misread"
echo "core_en_delay_us = $&core_en_delay_us"
echo "search_us = $&search_us"
echo "found_code = $&found_code"
echo "nearest_code = $&nearest_code"
echo "code_error = $&code_error"
echo "applied_code_error = $&applied_error"
echo "code_before_trim = $&code_before_trim"
echo "held_search_from_core_en_us = $&held_search_us"
echo "held_found_code = $&held_found_code"
echo "held_nearest_code = $&held_nearest_code"
echo "held_code_error = $&held_code_error"
echo "strobe_count = $&strobe_count"
echo "done_cleared_by_en = $&done_cleared"
echo "xu_cleared_after_search = $&xu_cleared"
echo "read_us = $&read_us"
echo "rd_us = $&rd_us"
echo "read_strobe_count = $&read_strobe_count"
echo "drift_code = $&drift_code"
echo "expected_drift = $&expected_drift"
echo "drift_error = $&drift_error"
echo "read_done_set = $&read_done_set"
echo "range_set = $&range_set"
echo "restored_code = $&restored_code"
echo "restored_code_error = $&restored_code_error"
echo "code_out_read_change = $&code_out_read_change"
echo "done_kept_by_read = $&done_kept"
echo "xu_cleared_after_read = $&xu_cleared_after_read"
.endc

.end
