lesam_core alone: OUT_S minus OUT_T before and after a 30 mV sense shift

.param shift=30m
vsupply vdd 0 {vdd}

* bias fixture at the design currents
inb vdd nb 100n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=8 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ipb pb 0 200n
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* measure mode
vsense senses 0 {vdd}
vcore cores 0 {vdd}
rsense senses sense_on 1k
rcore cores core_en 1k

* trim DAC at mid code, 32 and 31 units of 18.8 nA mirrored from an 8-unit DB diode
idb vdd db 150.4n
xdb db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdacs out_s db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=96 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xdact out_t db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=93 nf=1 ad=26.97 as=26.97 pd=186.58 ps=186.58

xcore vdd 0 nb pb core_en sense_on out_s out_t lesam_core

.control
op
*@age shift shift
op
let fresh = op1.v(out_s) - op1.v(out_t)
let aged = op2.v(out_s) - op2.v(out_t)
*@age print
let out_s_v = v(out_s)
let fresh_mv = 1e3 * fresh
let delta_mv = 1e3 * (aged - fresh)
print out_s_v fresh_mv delta_mv
.endc
.end
