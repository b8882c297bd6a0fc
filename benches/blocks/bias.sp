lesam_bias burst start with the clocked sc resistor, the core and the trim dac as its loads

* supplies, split so each current is seen alone
vbias vdd_bias 0 {vdd}
vclkgen vdd_clk 0 {vdd}
vload vdd_load 0 {vdd}
vcore vdd_core 0 {vdd}

* clock, enable and the settle count's CORE_EN through source resistors
vclk clk_src 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
ren en_src en 1k
vcoreen coreen_src 0 pwl(0 0 60u 0 60.003u {vdd})
rcoreen coreen_src core_en 1k
vsenseon senseon_src 0 {vdd}
rsenseon senseon_src sense_on 1k

xno vdd_clk 0 clk en p1 p1b p2 p2b lesam_nonoverlap
xsc a_sc b p1 p2 0 lesam_screq
va a a_sc dc 0
xdut vdd_bias 0 en a b nb pb db lesam_bias

* one measured unit on each line, beside the real loads
vmnb nbm 0 0.6
vmpb pbm 0 1.0
vmdb dbm 0 1.0
xnbl0 nbm nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl0 pbm pb vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbl0 dbm db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* core and dac, released after the settling window at code 0, then code 63 from 64 us; each
* side's trim resistor as lesam_lpf draws it, without the ladder, so the shunts settle in 3 us;
* the reading segment on throughout, so code 0 loads FIN_S with 95 units, a reading's worst
xcore vdd_core 0 nb pb core_en sense_on out_s out_t lesam_core
xdac vdd_core 0 db c0 c1 c2 c3 c4 c5 xu fin_s fin_t lesam_trimdac
vrd rd_src 0 {vdd}
rrd rd_src rd 1k
xseg vdd_core 0 db rd fin_s lesam_readseg
vcode code_src 0 pwl(0 0 64u 0 64.003u {vdd})
rc0 code_src c0 1k
rc1 code_src c1 1k
rc2 code_src c2 1k
rc3 code_src c3 1k
rc4 code_src c4 1k
rc5 code_src c5 1k
rxu xu 0 1k
xrts fin_s out_s 0 sky130_fd_pr__res_high_po W=0.35 L=32
xrtt fin_t out_t 0 sky130_fd_pr__res_high_po W=0.35 L=32

.tran 5n 68u
.save v(en) v(nb) v(pb) v(db) i(va) i(vmnb) i(vmpb) i(vmdb) i(vbias) i(vclkgen) v(out_s) v(out_t)
.save @$PROBE_M3_S[id] @$PROBE_M3_T[id]

.control
run
* burst figures over the 10 us before the core is released
meas tran i0_avg avg i(va) from=50u to=60u
meas tran nb_avg avg i(vmnb) from=50u to=60u
meas tran pb_avg avg i(vmpb) from=50u to=60u
meas tran db_avg avg i(vmdb) from=50u to=60u
meas tran bias_avg avg i(vbias) from=50u to=60u
meas tran clk_avg avg i(vclkgen) from=50u to=60u
meas tran bias_off avg i(vbias) from=1u to=2u
let i0_na = i0_avg * 1e9
let nb_unit_na = -nb_avg * 1e9
let pb_unit_na = pb_avg * 1e9
let db_unit_na = -db_avg * 1e9
let bias_burst_ua = -bias_avg * 1e6
let clkgen_ua = -clk_avg * 1e6
let bias_off_na = -bias_off * 1e9

echo "i0_na = $&i0_na"
echo "nb_unit_na = $&nb_unit_na"
echo "pb_unit_na = $&pb_unit_na"
echo "db_unit_na = $&db_unit_na"
echo "bias_burst_ua = $&bias_burst_ua"
echo "bias_disabled_na = $&bias_off_na"
echo "nonoverlap_ua = $&clkgen_ua"

* shunt current at each side's loaded code end: 63 units and the segment's 32 on FIN_S at code 0,
* 63 on FIN_T at 63
meas tran m3s_avg avg @$PROBE_M3_S[id] from=63u to=64u
meas tran m3t_avg avg @$PROBE_M3_T[id] from=67u to=68u
let m3_code0_na = m3s_avg * 1e9
let m3_code63_na = m3t_avg * 1e9
let m3_min_na = m3_code0_na
if m3_code63_na < m3_min_na
  let m3_min_na = m3_code63_na
end
echo "m3_code0_na = $&m3_code0_na"
echo "m3_code63_na = $&m3_code63_na"
echo "m3_min_na = $&m3_min_na"

* settling from enable up to the core's release: one-period moving mean of each unit current,
* last time outside 1%
linearize i(va) i(vmnb) i(vmpb) i(vmdb)
let t_en = 2e-6
let n = 100
let len = 12000
let worst = 0
let tm = time[n,len-1]
foreach line nb pb db
  let x = i(vm$line)[0,len-1]
  let cs = avg(x) * (vector(len) + 1)
  let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
  let fin = mean(mm[len-n-2000,len-n-1])
  let out = abs(mm / fin - 1) gt 0.01
  let ts = (vecmax(tm * out) - t_en) * 1e6
  echo "{$line}_settle_us = $&ts"
  if ts > worst
    let worst = ts
  end
end
echo "settle_worst_us = $&worst"
.endc
.end
