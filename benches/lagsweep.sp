* ILLO net excess phase of each integrator in place from 10 kHz to 2 MHz at code 13
.param code=13
.include ../cells/illo_int_c.spice
.include ../cells/illo_int_l.spice
.include probed.inc
.include power.inc
.include fixture.inc

xdut vdd 0 iin iout iptat trim4 trim3 trim2 trim1 trim0 illo_probed

isig 0 src dc 0 ac 1

.control
set num_threads=1
option klu
save v(iin) i(vpin) i(v.xdut.vx1p) i(v.xdut.vx1n) i(v.xdut.vx2p) i(v.xdut.vx2n)
save i(v.xdut.vx3p) i(v.xdut.vx3n1) i(v.xdut.vx3n2)
op
let vx1 = v(iin)
if abs(vx1 - 1.0) > 0.3
  echo "lagsweep: operating point not valid, X1 at $&vx1 V"
  quit 1
end

ac dec 40 10k 2meg
let net1 = i(vpin) + i(v.xdut.vx1n) + i(v.xdut.vx2n)
let net2 = i(v.xdut.vx1p) + i(v.xdut.vx3n1)
let net3 = i(v.xdut.vx2p) + i(v.xdut.vx3n2)
let excess1 = 180 / pi * cph(i(v.xdut.vx1p) / net1) + 90
let excess2 = 180 / pi * cph(i(v.xdut.vx2p) / net2) + 90
let excess3 = 180 / pi * cph(i(v.xdut.vx3p) / net3) + 90
wrdata lagsweep.txt excess1 excess2 excess3

* the 250 kHz point, against the lag bench
meas ac excess1_deg_250k find excess1 at=250k
meas ac excess2_deg_250k find excess2 at=250k
meas ac excess3_deg_250k find excess3 at=250k
.endc
.end
