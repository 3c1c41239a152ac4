* ILLO small-signal response: cut-off and attenuation at 2 MHz
.param code=13
.include ../cells/illo_int_c.spice
.include ../cells/illo_int_l.spice
.include ../cells/illo.spice
.include power.inc
.include fixture.inc

xdut vdd 0 iin iout iptat trim4 trim3 trim2 trim1 trim0 illo

isig 0 src dc 0 ac 1

.control
set num_threads=1
option klu
op
let vx1 = v(iin)
if abs(vx1 - 1.0) > 0.3
  echo "ac: operating point not valid, X1 at $&vx1 V"
  quit 1
end
ac dec 40 1k 10meg
let hdb = db(i(vadc) / i(vpin))
meas ac dc_db find hdb at=1k
meas ac hf_db find hdb at=2meg
let target = dc_db - 3
meas ac fc when hdb=$&target fall=1
let atten_2mhz_db = dc_db - hf_db
let fc_khz = fc / 1e3
echo "atten_2mhz_db = $&atten_2mhz_db"
echo "fc_khz = $&fc_khz"
.endc
.end
