lesam_site block bench: switches of a selected site, an unselected site's leakage into the shared nodes, and the bias switches

vsupply vdd 0 {vdd}

* select line from a gate
vsel sels 0 {vdd}
rsel sels sel 1k

* core outputs through the follower's output resistance
vouts srcs 0 1.0
voutt srct 0 1.0
rfols srcs out_s 3k
rfolt srct out_t 3k

* dac sinks at their largest, 96 units of 24 nA
ids sink_s 0 2.3u
idt sink_t 0 2.3u

* first ladder stage on each shared input, and a test current for the mux resistance
rlads lad_s lads 90k
clads lads 0 2p
rladt lad_t ladt 90k
cladt ladt 0 2p
ils lad_s 0 0
ilt lad_t 0 0

* the selected site holds the shared nodes near 1 V, so these stay open while this site is on
vholdds hds 0 1.0
vholddt hdt 0 1.0
vholdls hls 0 1.0
vholdlt hlt 0 1.0
rholdds hds sink_s 1e12
rholddt hdt sink_t 1e12
rholdls hls lad_s 1e12
rholdlt hlt lad_t 1e12

* shared bias lines from diodes as in lesam_bias: one NB unit at 100 nA, two PB units at 800 nA
vfixture fixture 0 {vdd}
inb fixture nb dc 100n ac 0
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=8 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ipb pb 0 dc 800n ac 0
xpb1 pb pb fixture fixture sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363
xpb2 pb pb fixture fixture sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363
vmnb nb nb_in 0
vmpb pb pb_in 0

* the same diodes unloaded, for the change of NB and PB at DC
inbref fixture nbref 100n
xnbref nbref nbref 0 0 sky130_fd_pr__nfet_01v8 l=8 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ipbref pbref 0 800n
xpbref1 pbref pbref fixture fixture sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363
xpbref2 pbref pbref fixture fixture sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363

* the core's gates, from an AC run on lesam_core at the slow and fast corners (0.30 pF on NB, 1.4 to 1.6 pF on PB)
cnbs nbs 0 0.3p
cpbs pbs vdd 1.6p

xsite vdd 0 sel out_s out_t sink_s sink_t lad_s lad_t nb_in pb_in nbs pbs lesam_site

.control
* selected, sinks at 2.3 uA
op
let drop_ds_mv = 1e3 * (v(xsite.fin_s) - v(sink_s))
let drop_dt_mv = 1e3 * (v(xsite.fin_t) - v(sink_t))
let fin_s_v = v(xsite.fin_s)
print fin_s_v drop_ds_mv drop_dt_mv

* bias lines of the selected site
let nb_v = v(nb)
let pb_v = v(pb)
let nbs_selected_v = v(nbs)
let pbs_selected_v = v(pbs)
let follow_nb_uv = 1e6 * abs(v(nbs) - v(nb))
let follow_pb_uv = 1e6 * abs(v(pbs) - v(pb))
let leak_nb_selected_pa = 1e12 * abs(i(vmnb))
let leak_pb_selected_pa = 1e12 * abs(i(vmpb))
let shift_nb_selected_uv = 1e6 * abs(v(nb) - v(nbref))
let shift_pb_selected_uv = 1e6 * abs(v(pb) - v(pbref))
print nb_v pb_v nbs_selected_v pbs_selected_v follow_nb_uv follow_pb_uv leak_nb_selected_pa leak_pb_selected_pa
set leak_nb_selected = "$&leak_nb_selected_pa"
set leak_pb_selected = "$&leak_pb_selected_pa"
set shift_nb_selected = "$&shift_nb_selected_uv"
set shift_pb_selected = "$&shift_pb_selected_uv"
set follow_nb = "$&follow_nb_uv"
set follow_pb = "$&follow_pb_uv"

* switch time constants, from the phase of NBS against NB and PBS against PB at 100 kHz
alter @inb[acmag] = 1n
ac lin 1 100k 100k
let lag_nb = v(nbs) / v(nb)
let tau_nbs_ns = 1e9 * abs(imag(lag_nb) / real(lag_nb)) / (2 * pi * 100k)
print tau_nbs_ns
set tau_nbs = "$&tau_nbs_ns"
alter @inb[acmag] = 0
alter @ipb[acmag] = 1n
ac lin 1 100k 100k
let lag_pb = v(pbs) / v(pb)
let tau_pbs_ns = 1e9 * abs(imag(lag_pb) / real(lag_pb)) / (2 * pi * 100k)
alter @ipb[acmag] = 0
let bias_tau_ns = max($tau_nbs, tau_pbs_ns)
print tau_pbs_ns bias_tau_ns

* 1 uA drawn through each mux
alter ils dc = 1u
alter ilt dc = 1u
op
let ron_ls_k = (v(xsite.fin_s) - v(lad_s)) / 1u / 1e3
let ron_lt_k = (v(xsite.fin_t) - v(lad_t)) / 1u / 1e3
print ron_ls_k ron_lt_k

* unselected: core outputs at VDD, shared nodes held at 1 V by the selected site
let vd = v(vdd)
alter vsel dc = 0
alter vouts dc = $&vd
alter voutt dc = $&vd
alter ids dc = 0
alter idt dc = 0
alter ils dc = 0
alter ilt dc = 0
alter rholdds = 1
alter rholddt = 1
alter rholdls = 1
alter rholdlt = 1
op
* about 1 pA a node is ngspice's gmin across the junctions, and with gmin at 1e-16 each node takes 0.06 pA at ff, 70 C
let leak_ds_pa = 1e12 * abs(i(vholdds))
let leak_dt_pa = 1e12 * abs(i(vholddt))
let leak_ls_pa = 1e12 * abs(i(vholdls))
let leak_lt_pa = 1e12 * abs(i(vholdlt))
let leak_s = i(vholdds) + i(vholdls)
let leak_t = i(vholddt) + i(vholdlt)
let leak_side_pa = 1e12 * max(abs(leak_s), abs(leak_t))
* three unselected sites, neither side cancelling the other, through one 33k trim resistor
let leak_error_uv = 1e6 * 3 * 33e3 * leak_side_pa * 1e-12
let off_current_na = 1e9 * abs(i(vsupply) + i(vouts) + i(voutt))
print leak_ds_pa leak_dt_pa leak_ls_pa leak_lt_pa leak_side_pa leak_error_uv off_current_na

* bias lines of the unselected site, NBS at VSS and PBS at VDD
let nbs_unselected_v = v(nbs)
let pbs_unselected_v = v(pbs)
let hold_nbs_uv = 1e6 * abs(v(nbs))
let hold_pbs_uv = 1e6 * abs(v(vdd) - v(pbs))
let leak_nb_unselected_pa = 1e12 * abs(i(vmnb))
let leak_pb_unselected_pa = 1e12 * abs(i(vmpb))
print nbs_unselected_v pbs_unselected_v hold_nbs_uv hold_pbs_uv leak_nb_unselected_pa leak_pb_unselected_pa
let bias_level_uv = max(max($follow_nb, $follow_pb), max(hold_nbs_uv, hold_pbs_uv))
print bias_level_uv

* one selected and three unselected sites on each bias line, gmin included
let bias_leak_pa = max($leak_nb_selected + 3 * leak_nb_unselected_pa, $leak_pb_selected + 3 * leak_pb_unselected_pa)
let shift_nb_uv = $shift_nb_selected + 3e6 * abs(v(nb) - v(nbref))
let shift_pb_uv = $shift_pb_selected + 3e6 * abs(v(pb) - v(pbref))
let bias_shift_uv = max(shift_nb_uv, shift_pb_uv)
print bias_leak_pa shift_nb_uv shift_pb_uv bias_shift_uv
.endc
.end
