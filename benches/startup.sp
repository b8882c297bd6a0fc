lesam_bias start-up after enable, after fast and slow supply ramps, and after an enable toggle

.param tv=0.5u tr=1n ten=5u tenr=3n tlow=1 thigh=1.1

vsup vdd 0 pwl(0 0 {tv} 0 {tv+tr} {vdd})

* clock and enable through source resistors; in the ramp cases EN follows VDD
vclk clk_src 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+tenr} {vdd} {tlow} {vdd} {tlow+3n} 0 {thigh} 0 {thigh+3n} {vdd})
ren en_src en 1k

xno vdd 0 clk en p1 p1b p2 p2b lesam_nonoverlap
xsc a b p1 p2 0 lesam_screq
xdut vdd 0 en a b nb pb db lesam_bias

* reference current: one NB unit copy
vmnb nbm 0 0.6
vnbd nbd 0 0.6
vpbd pbd 0 1.0
vdbd dbd 0 1.0

* NB: two core sinks, drains near Y
xnbl0 nbm nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbl1 nbd nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PB: sixteen core sources, drains near OUT
xpbl0 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl1 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl2 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl3 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl4 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl5 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl6 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl7 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl8 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl9 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl10 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl11 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl12 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl13 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl14 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbl15 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DB: 63 DAC units and the centring unit, drains near FIN
xdbl0 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl1 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl2 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl3 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl4 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl5 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl6 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl7 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl8 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl9 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl10 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl11 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl12 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl13 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl14 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl15 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl16 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl17 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl18 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl19 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl20 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl21 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl22 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl23 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl24 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl25 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl26 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl27 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl28 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl29 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl30 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl31 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl32 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl33 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl34 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl35 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl36 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl37 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl38 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl39 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl40 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl41 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl42 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl43 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl44 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl45 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl46 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl47 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl48 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl49 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl50 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl51 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl52 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl53 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl54 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl55 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl56 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl57 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl58 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl59 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl60 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl61 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl62 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbl63 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.save i(vmnb)

.control
* a: EN rises at 5 us with VDD settled, timed from EN
tran 20n 65u
linearize i(vmnb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let fin = mean(mm[len-n-400,len-n-1])
let out = abs(mm / fin - 1) gt 0.05
let ta = (vecmax(tm * out) - 5e-6 + abs(vecmax(tm * out) - 5e-6)) / 2 * 1e6
let ia = fin * 1e9
echo "case a timed from enable"
echo "unit_a_na = $&ia"
echo "start_a_us = $&ta"
set ta_s = "$&ta"

* b: 1 us VDD ramp with EN high, timed from VDD within 1% of final
alterparam tr=1u
alterparam ten=0.5u
alterparam tenr=1u
reset
tran 20n 60u
linearize i(vmnb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let fin = mean(mm[len-n-400,len-n-1])
let out = abs(mm / fin - 1) gt 0.05
let tb = (vecmax(tm * out) - 1.49e-6 + abs(vecmax(tm * out) - 1.49e-6)) / 2 * 1e6
let ib = fin * 1e9
echo "case b timed from vdd within 1% of final"
echo "unit_b_na = $&ib"
echo "start_b_us = $&tb"
set tb_s = "$&tb"

* c: 100 us VDD ramp with EN high, then EN low at 160 us and high again at 170 us
alterparam tr=100u
alterparam tenr=100u
alterparam tlow=160u
alterparam thigh=170u
reset
tran 20n 240u
linearize i(vmnb)
let n = 25
let len = length(time)
let tm = time[n,len-1]
let cs = avg(-i(vmnb)) * (vector(len) + 1)
let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
let first = (tm gt 99.5e-6) * (tm lt 160e-6)
let fin = mean(mm * (tm gt 150e-6) * (tm lt 160e-6)) / mean((tm gt 150e-6) * (tm lt 160e-6))
let out = (abs(mm / fin - 1) gt 0.05) * first
let tc = (vecmax(tm * out) - 99.5e-6 + abs(vecmax(tm * out) - 99.5e-6)) / 2 * 1e6
let ic = fin * 1e9
echo "case c timed from vdd within 1% of final"
echo "unit_c_na = $&ic"
echo "start_c_us = $&tc"
set tc_s = "$&tc"
let second = tm gt 170e-6
let fin2 = mean(mm * (tm gt 230e-6)) / mean(tm gt 230e-6)
let out2 = (abs(mm / fin2 - 1) gt 0.05) * second
let td = (vecmax(tm * out2) - 170e-6 + abs(vecmax(tm * out2) - 170e-6)) / 2 * 1e6
echo "case c toggle timed from enable"
echo "start_toggle_us = $&td"
set td_s = "$&td"

* each case ran in its own plot, so carry the times as strings
let wa = $ta_s
let wb = $tb_s
let wc = $tc_s
let wd = $td_s
let ab = (wa + wb + abs(wa - wb)) / 2
let cd = (wc + wd + abs(wc - wd)) / 2
let worst = (ab + cd + abs(ab - cd)) / 2
echo "bias_us = $&worst"
.endc
.end
