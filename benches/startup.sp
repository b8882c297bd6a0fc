lesam_bias start-up after enable, after fast and slow supply ramps, and after an enable toggle

.param tv=0.5u tr=1n ten=5u tenr=3n tlow=1 thigh=1.1 hold=0

* expected NB unit current over corners and mismatch (rows startup_level_low and _high);
* a case is timed until the NB and DAC unit currents are inside their windows and within
* 5% of their own final values
.csparam unit_lo=60n unit_hi=160n

* expected DAC unit current (rows startup_db_low and _high), 15 to 24 nA over corners
.csparam db_lo=12n db_hi=30n

vsup vdd 0 pwl(0 0 {tv} 0 {tv+tr} {vdd})

* clock and enable through source resistors; in the ramp cases EN follows VDD
vclk clk_src 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+tenr} {vdd} {tlow} {vdd} {tlow+3n} 0 {thigh} 0 {thigh+3n} {vdd})
ren en_src en 1k

* case d only: kit switches hold both loops at zero current with EN high until 5 us
vhold hold 0 pwl(0 {hold*vdd} 5u {hold*vdd} 5.003u 0)
vholdb holdb 0 pwl(0 {vdd*(1-hold)} 5u {vdd*(1-hold)} 5.003u {vdd})
xhpg xdut.pg holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha a hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb b hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrp xdut.rp holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrg xdut.rg hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xno vdd 0 clk en p1 p1b p2 p2b lesam_nonoverlap
xsc a b p1 p2 0 lesam_screq
xdut vdd 0 en a b nb pb db lesam_bias

* reference currents: one NB unit copy and one DAC unit
vmnb nbm 0 0.6
vmdb dbm 0 1.0
vnbd nbd 0 0.6
vpbd pbd 0 1.0
vdbd dbd 0 1.0

* loads alike on one line are one kit device with m and mult
* NB: two core sinks, drains near Y
xnbl0 nbm nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbl1 nbd nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PB: sixteen core sources, drains near OUT
xpbl0 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16

* DB: 63 DAC units and the centring unit, drains near FIN
xdbl0 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=63 m=63
xdbl63 dbm db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.save i(vmnb) i(vmdb)

.control
* 1 where the NB or DAC unit current, inside the mask, is outside its window or more than 5%
* from its final value
define unsettled(nbl, nbf, dbl, dbf, mask) (((abs(nbl / nbf - 1) gt 0.05) + (nbl lt unit_lo) + (nbl gt unit_hi) gt 0) * mask + ((abs(dbl / dbf - 1) gt 0.05) + (dbl lt db_lo) + (dbl gt db_hi) gt 0) * mask) gt 0

* a: EN rises at 5 us with VDD settled, timed from EN
tran 20n 65u
linearize i(vmnb) i(vmdb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let csd = avg(-i(vmdb)) * (vector(len) + 1)
let md = (csd[n,len-1] - csd[0,len-1-n]) / n
let fin = mean(mm[len-n-400,len-n-1])
let find = mean(md[len-n-400,len-n-1])
let out = unsettled(mm, fin, md, find, 1)
let ta = (vecmax(tm * out) - 5e-6 + abs(vecmax(tm * out) - 5e-6)) / 2 * 1e6
let ia = fin * 1e9
echo "case a timed from enable"
echo "unit_a_na = $&ia"
echo "start_a_us = $&ta"
set ta_s = "$&ta"
set ia_s = "$&ia"
let dau = find * 1e9
echo "db_a_na = $&dau"
set da_s = "$&dau"

* b: 1 us VDD ramp with EN high, timed from VDD within 1% of final
alterparam tr=1u
alterparam ten=0.5u
alterparam tenr=1u
reset
tran 20n 60u
linearize i(vmnb) i(vmdb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let csd = avg(-i(vmdb)) * (vector(len) + 1)
let md = (csd[n,len-1] - csd[0,len-1-n]) / n
let fin = mean(mm[len-n-400,len-n-1])
let find = mean(md[len-n-400,len-n-1])
let out = unsettled(mm, fin, md, find, 1)
let tb = (vecmax(tm * out) - 1.49e-6 + abs(vecmax(tm * out) - 1.49e-6)) / 2 * 1e6
let ib = fin * 1e9
echo "case b timed from vdd within 1% of final"
echo "unit_b_na = $&ib"
echo "start_b_us = $&tb"
set tb_s = "$&tb"
set ib_s = "$&ib"
let dbu = find * 1e9
echo "db_b_na = $&dbu"
set db_s = "$&dbu"

* c: 100 us VDD ramp with EN high, then EN low at 160 us and high again at 170 us
alterparam tr=100u
alterparam tenr=100u
alterparam tlow=160u
alterparam thigh=170u
reset
tran 20n 240u
linearize i(vmnb) i(vmdb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let csd = avg(-i(vmdb)) * (vector(len) + 1)
let md = (csd[n,len-1] - csd[0,len-1-n]) / n
let first = (tm gt 99.5e-6) * (tm lt 160e-6)
let fin = mean(mm * (tm gt 150e-6) * (tm lt 160e-6)) / mean((tm gt 150e-6) * (tm lt 160e-6))
let find = mean(md * (tm gt 150e-6) * (tm lt 160e-6)) / mean((tm gt 150e-6) * (tm lt 160e-6))
let out = unsettled(mm, fin, md, find, first)
let tc = (vecmax(tm * out) - 99.5e-6 + abs(vecmax(tm * out) - 99.5e-6)) / 2 * 1e6
let ic = fin * 1e9
echo "case c timed from vdd within 1% of final"
echo "unit_c_na = $&ic"
echo "start_c_us = $&tc"
set tc_s = "$&tc"
set ic_s = "$&ic"
let dcu = find * 1e9
echo "db_c_na = $&dcu"
set dc_s = "$&dcu"
let second = tm gt 170e-6
let fin2 = mean(mm * (tm gt 230e-6)) / mean(tm gt 230e-6)
let fin2d = mean(md * (tm gt 230e-6)) / mean(tm gt 230e-6)
let out2 = unsettled(mm, fin2, md, fin2d, second)
let td = (vecmax(tm * out2) - 170e-6 + abs(vecmax(tm * out2) - 170e-6)) / 2 * 1e6
echo "case c toggle timed from enable"
let itoggle = fin2 * 1e9
echo "unit_toggle_na = $&itoggle"
echo "start_toggle_us = $&td"
set td_s = "$&td"
set id_s = "$&itoggle"
let ddu = fin2d * 1e9
echo "db_toggle_na = $&ddu"
set dd_s = "$&ddu"

* d: the loop held at zero current with VDD and EN up, released at 5 us and timed from there
alterparam tv=0.1u
alterparam tr=1n
alterparam ten=0.1u
alterparam tenr=1n
alterparam tlow=1
alterparam thigh=1.1
alterparam hold=1
reset
tran 20n 65u
linearize i(vmnb) i(vmdb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let csd = avg(-i(vmdb)) * (vector(len) + 1)
let md = (csd[n,len-1] - csd[0,len-1-n]) / n
let fin = mean(mm[len-n-400,len-n-1])
let find = mean(md[len-n-400,len-n-1])
let out = unsettled(mm, fin, md, find, 1)
let te = (vecmax(tm * out) - 5e-6 + abs(vecmax(tm * out) - 5e-6)) / 2 * 1e6
let ie = fin * 1e9
echo "case d timed from the release of the zero-current state"
echo "unit_zero_na = $&ie"
echo "start_zero_us = $&te"
set te_s = "$&te"
set ie_s = "$&ie"
let deu = find * 1e9
echo "db_zero_na = $&deu"
set de_s = "$&deu"

* each case ran in its own plot, so carry the figures as strings
let times = vector(5)
let times[0] = $ta_s
let times[1] = $tb_s
let times[2] = $tc_s
let times[3] = $td_s
let times[4] = $te_s
let units = vector(5)
let units[0] = $ia_s
let units[1] = $ib_s
let units[2] = $ic_s
let units[3] = $id_s
let units[4] = $ie_s
let dbs = vector(5)
let dbs[0] = $da_s
let dbs[1] = $db_s
let dbs[2] = $dc_s
let dbs[3] = $dd_s
let dbs[4] = $de_s
let worst = vecmax(times)
let unit_min = vecmin(units)
let unit_max = vecmax(units)
echo "bias_us = $&worst"
echo "unit_min_na = $&unit_min"
echo "unit_max_na = $&unit_max"
let db_min = vecmin(dbs)
let db_max = vecmax(dbs)
echo "db_min_na = $&db_min"
echo "db_max_na = $&db_max"
.endc
.end
