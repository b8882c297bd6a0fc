lesam_ms at dc on the bias fixture: crosstalk, leakage of the unselected sites, drift from the site switches
* the sites are placed leaf by leaf, so the unselected ones can be cut off through bench resistors
.include $ROOT/benches/model_fixture.spice

.param code=32 i_nb=100n i_pb=200n i_db=150.4n r_join=1m

* one-site path of the fixture, with the reading segment idle on its FIN_S as in lesam
vrd rds 0 dc 0
rrd rds rd 1k
xsegr vdd 0 db rd fin_s lesam_readseg

* site controls, site 0 selected, STRESS_EN high
vsel0 sel0s 0 dc {vdd}
vsel1 sel1s 0 dc 0
vsel2 sel2s 0 dc 0
vsel3 sel3s 0 dc 0
vcen0 cen0s 0 dc {vdd}
vcen1 cen1s 0 dc 0
vcen2 cen2s 0 dc 0
vcen3 cen3s 0 dc 0
rsel0 sel0s sel0 1k
rsel1 sel1s sel1 1k
rsel2 sel2s sel2 1k
rsel3 sel3s sel3 1k
rcen0 cen0s cen0 1k
rcen1 cen1s cen1 1k
rcen2 cen2s cen2 1k
rcen3 cen3s cen3 1k

* four sites on their own dac, reading segment and ladders
xcore0 vdd 0 nbs0 pbs0 cen0 ens m_outs0 m_outt0 lesam_core
xcore1 vdd 0 nbs1 pbs1 cen1 ens m_outs1 m_outt1 lesam_core
xcore2 vdd 0 nbs2 pbs2 cen2 ens m_outs2 m_outt2 lesam_core
xcore3 vdd 0 nbs3 pbs3 cen3 ens m_outs3 m_outt3 lesam_core
xsite0 vdd 0 sel0 m_outs0 m_outt0 m_ds0 m_dt0 m_ls0 m_lt0 nb pb nbs0 pbs0 lesam_site
xsite1 vdd 0 sel1 m_outs1 m_outt1 m_ds1 m_dt1 m_ls1 m_lt1 nb pb nbs1 pbs1 lesam_site
xsite2 vdd 0 sel2 m_outs2 m_outt2 m_ds2 m_dt2 m_ls2 m_lt2 nb pb nbs2 pbs2 lesam_site
xsite3 vdd 0 sel3 m_outs3 m_outt3 m_ds3 m_dt3 m_ls3 m_lt3 nb pb nbs3 pbs3 lesam_site
xdacm vdd 0 db c0 c1 c2 c3 c4 c5 xu m_ds m_dt lesam_trimdac
xsegm vdd 0 db rd m_ds lesam_readseg
xlpfms m_ls m_ls m_vout 0 lesam_lpf
xlpfmt m_lt m_lt m_vrep 0 lesam_lpf
cadcms m_vout 0 1p
ccmpms m_vout 0 0.3p
cadcmt m_vrep 0 1p
ccmpmt m_vrep 0 0.3p

* each site joins the shared lines through r_join, which a run raises to cut a site off
rjds0 m_ds m_ds0 {r_join}
rjdt0 m_dt m_dt0 {r_join}
rjls0 m_ls m_ls0 {r_join}
rjlt0 m_lt m_lt0 {r_join}
rjds1 m_ds m_ds1 {r_join}
rjdt1 m_dt m_dt1 {r_join}
rjls1 m_ls m_ls1 {r_join}
rjlt1 m_lt m_lt1 {r_join}
rjds2 m_ds m_ds2 {r_join}
rjdt2 m_dt m_dt2 {r_join}
rjls2 m_ls m_ls2 {r_join}
rjlt2 m_lt m_lt2 {r_join}
rjds3 m_ds m_ds3 {r_join}
rjdt3 m_dt m_dt3 {r_join}
rjls3 m_ls m_ls3 {r_join}
rjlt3 m_lt m_lt3 {r_join}

.control
save v(vdd) v(vout) v(vrep) v(m_vout) v(m_vrep)
* results kept in the const plot, which every later plot sees
setplot const
let reading = vector(7)
let drift = vector(15)
let index = 0
let vd = 0

* crosstalk at code 32: site 0 read with site 3 aged, then site 3 read with site 0 aged
*@age shift 0
op
let vd = v(vdd)
let reading[0] = 1e3*(v(m_vout) - v(m_vrep))
*@age shift 30m xcore3
op
let reading[1] = 1e3*(v(m_vout) - v(m_vrep))
alter vsel0 dc = 0
alter vcen0 dc = 0
alter vsel3 dc = $&vd
alter vcen3 dc = $&vd
*@age shift 0
op
let reading[2] = 1e3*(v(m_vout) - v(m_vrep))
*@age shift 30m xcore0
op
let reading[3] = 1e3*(v(m_vout) - v(m_vrep))
alter vsel3 dc = 0
alter vcen3 dc = 0
alter vsel0 dc = $&vd
alter vcen0 dc = $&vd

* leakage: site 0 aged and read, the three stressed sites joined, then cut off
*@age shift 30m xcore0
op
let reading[4] = 1e3*(v(m_vout) - v(m_vrep))
alter rjds1 = 1e12
alter rjdt1 = 1e12
alter rjls1 = 1e12
alter rjlt1 = 1e12
alter rjds2 = 1e12
alter rjdt2 = 1e12
alter rjls2 = 1e12
alter rjlt2 = 1e12
alter rjds3 = 1e12
alter rjdt3 = 1e12
alter rjls3 = 1e12
alter rjlt3 = 1e12
*@age shift 30m xcore0
op
let reading[5] = 1e3*(v(m_vout) - v(m_vrep))

* drift from the site switches: the four-site reading less the one-site reading, at codes 0, 32
* and 63, at both supply ends at 27 C, both temperature ends at 1.8 V and at 1.8 V and 27 C; its
* change over each range at the code ends, less the change at the trimmed code
foreach condition 1 2 3 4 5
  set supply = 1.8
  set celsius = 27
  if $condition = 1
    set supply = 1.62
  end
  if $condition = 2
    set supply = 1.98
  end
  if $condition = 3
    set celsius = 0
  end
  if $condition = 4
    set celsius = 70
  end
  foreach value 0 32 63
    alterparam vdd=$supply
    alterparam code=$value
    reset
    option temp=$celsius
    *@age shift 0
    op
    let drift[index] = 1e3*(v(m_vout) - v(m_vrep) - v(vout) + v(vrep))
    let index = index + 1
  end
end

let site0_fresh_mv = reading[0]
let site3_fresh_mv = reading[2]
let crosstalk_0 = abs(reading[1] - reading[0])
let crosstalk_3 = abs(reading[3] - reading[2])
let crosstalk_mv = max(crosstalk_0, crosstalk_3)
let aged_joined_mv = reading[4]
let aged_alone_mv = reading[5]
let leakage_mv = abs(reading[4] - reading[5])
let supply_0 = abs((drift[3] - drift[0]) - (drift[4] - drift[1]))
let supply_63 = abs((drift[5] - drift[2]) - (drift[4] - drift[1]))
let temp_0 = abs((drift[9] - drift[6]) - (drift[10] - drift[7]))
let temp_63 = abs((drift[11] - drift[8]) - (drift[10] - drift[7]))
let mux_drift_mv = max(max(supply_0, supply_63), max(temp_0, temp_63))
let mux_end_mv = drift[14] - drift[13]
let mux_start_mv = drift[12] - drift[13]
print site0_fresh_mv site3_fresh_mv crosstalk_0 crosstalk_3 crosstalk_mv aged_joined_mv aged_alone_mv leakage_mv
print supply_0 supply_63 temp_0 temp_63 mux_drift_mv mux_start_mv mux_end_mv
.endc
.end
