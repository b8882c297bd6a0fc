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

* case d only: kit switches hold the three loops (sc, resistor and VBE) at zero current with EN
* high until 5 us
vhold hold 0 pwl(0 {hold*vdd} 5u {hold*vdd} 5.003u 0)
vholdb holdb 0 pwl(0 {vdd*(1-hold)} 5u {vdd*(1-hold)} 5.003u {vdd})
xhpg xdut.pg holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha a hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb b hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrp xdut.rp holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhrg xdut.rg hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhcg xdut.cg holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhvr xdut.vr hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* DB: 63 DAC units, the centring unit and the 32 units of the reading segment, drains near FIN
xdbl0 dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=63 m=63
xdbl63 dbm db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbread dbd db 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=32 m=32

.save i(vmnb) i(vmdb)

.control
* 1 where the NB or DAC unit current, inside the mask, is outside its window or more than 5%
* from its final value
define unsettled(nbl, nbf, dbl, dbf, mask) (((abs(nbl / nbf - 1) gt 0.05) + (nbl lt unit_lo) + (nbl gt unit_hi) gt 0) * mask + ((abs(dbl / dbf - 1) gt 0.05) + (dbl lt db_lo) + (dbl gt db_hi) gt 0) * mask) gt 0

* each case runs in a plot of its own, so the worst figures are carried as strings
set worst_s = 0
set unit_min_s = 1e12
set unit_max_s = 0
set db_min_s = 1e12
set db_max_s = 0

foreach case 0 1 2 3
  * a: EN rises at 5 us with VDD settled
  if $case = 0
    tran 20n 65u
  end

  * b: 1 us VDD ramp with EN high
  if $case = 1
    alterparam tr=1u
    alterparam ten=0.5u
    alterparam tenr=1u
    reset
    tran 20n 60u
  end

  * c: 100 us VDD ramp with EN high, then EN low at 160 us and high again at 170 us
  if $case = 2
    alterparam tr=100u
    alterparam tenr=100u
    alterparam tlow=160u
    alterparam thigh=170u
    reset
    tran 20n 240u
  end

  * d: the loop held at zero current with VDD and EN up, released at 5 us
  if $case = 3
    alterparam tv=0.1u
    alterparam tr=1n
    alterparam ten=0.1u
    alterparam tenr=1n
    alterparam tlow=1
    alterparam thigh=1.1
    alterparam hold=1
    reset
    tran 20n 65u
  end

  * one-period moving mean of each unit current
  linearize i(vmnb) i(vmdb)
  let n = 25
  let len = length(time)
  let tm = time[n,len-1]
  let cs = avg(-i(vmnb)) * (vector(len) + 1)
  let mm = (cs[n,len-1] - cs[0,len-1-n]) / n
  let csd = avg(-i(vmdb)) * (vector(len) + 1)
  let md = (csd[n,len-1] - csd[0,len-1-n]) / n

  * windows: the settling mask, the final value's span (the last 400 points unless given) and
  * the time origin; c holds the ramp and the toggle
  let windows = 1 + ($case eq 2)
  let window = 0
  while window < windows
    let mask_from = 0
    let mask_to = 1
    let final_from = tm[len-n-401]
    let final_to = 1
    if $case = 0
      set name = a
      set what = "timed from enable"
      let origin = 5e-6
    end
    if $case = 1
      set name = b
      set what = "timed from vdd within 1% of final"
      let origin = 1.49e-6
    end
    if $case = 2
      if window = 0
        set name = c
        set what = "timed from vdd within 1% of final"
        let mask_from = 99.5e-6
        let mask_to = 160e-6
        let final_from = 150e-6
        let final_to = 160e-6
        let origin = 99.5e-6
      else
        set name = toggle
        set what = "toggle timed from enable"
        let mask_from = 170e-6
        let final_from = 230e-6
        let origin = 170e-6
      end
    end
    if $case = 3
      set name = zero
      set what = "timed from the release of the zero-current state"
      let origin = 5e-6
    end

    let mask = (tm gt mask_from) * (tm lt mask_to)
    let final = (tm gt final_from) * (tm lt final_to)
    let fin = mean(mm * final) / mean(final)
    let find = mean(md * final) / mean(final)
    let out = unsettled(mm, fin, md, find, mask)
    let settle = (vecmax(tm * out) - origin + abs(vecmax(tm * out) - origin)) / 2 * 1e6
    let unit = fin * 1e9
    let db = find * 1e9
    echo "case $name $what"
    echo "unit_{$name}_na = $&unit"
    echo "start_{$name}_us = $&settle"
    echo "db_{$name}_na = $&db"

    let worst = $worst_s
    let unit_min = $unit_min_s
    let unit_max = $unit_max_s
    let db_min = $db_min_s
    let db_max = $db_max_s
    if settle > worst
      set worst_s = "$&settle"
    end
    if unit < unit_min
      set unit_min_s = "$&unit"
    end
    if unit > unit_max
      set unit_max_s = "$&unit"
    end
    if db < db_min
      set db_min_s = "$&db"
    end
    if db > db_max
      set db_max_s = "$&db"
    end
    let window = window + 1
  end
end

echo "bias_us = $worst_s"
echo "unit_min_na = $unit_min_s"
echo "unit_max_na = $unit_max_s"
echo "db_min_na = $db_min_s"
echo "db_max_na = $db_max_s"
.endc
.end
