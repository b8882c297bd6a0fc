lesam_lpf block bench: response with its load, and a trim step

* extractor output, about 1 V from a low impedance
vin src 0 dc 1.0 ac 1
rsrc src in 200

* a 32-unit trim move seen at one filter node
itrim fin 0 pwl(0 0 20u 0 20.005u {40m/33k})

xlpf in fin out 0 lesam_lpf

* adc input and comparator gate
cadc out 0 1p
ccmp out 0 0.3p

.control
save v(out) v(fin) v(in)
ac dec 50 1k 20meg
let gain_dc_db = -100
let f_3db = -1
let gain_2mhz_db = 0
meas ac gain_dc_db find vdb(out) at=1k
let lim = gain_dc_db - 3
meas ac f_3db when vdb(out)=lim fall=1
meas ac gain_2mhz_db find vdb(out) at=2meg
let f_3db_khz = f_3db / 1e3
let att_2mhz_db = gain_dc_db - gain_2mhz_db
print f_3db_khz att_2mhz_db

tran 10n 120u
let v_before = 0
let v_15us = 0
let v_final = 1
meas tran v_before find v(out) at=19.9u
meas tran v_15us find v(out) at=35u
meas tran v_final avg v(out) from=110u to=120u
let step_mv = 1e3 * (v_before - v_final)
let err_15us_mv = 1e3 * abs(v_15us - v_final)
print step_mv err_15us_mv
.endc
.end
