lesam_lpf corner: small-signal response with its load

* extractor output, about 1 V from a low impedance
vin src 0 dc 1.0 ac 1
rsrc src in 200

xlpf in fin out 0 lesam_lpf

* adc input and comparator gate
cadc out 0 1p
ccmp out 0 0.3p

.control
save v(out)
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
.endc
.end
