* ILLO loop gain of each OTA1 in place, broken at its inverting input inside the filter
.param code=13
.include ../cells/illo_int_c.spice
.include ../cells/illo_int_l.spice
.include probed.inc
.include power.inc
.include fixture.inc

xdut vdd 0 iin iout iptat trim4 trim3 trim2 trim1 trim0 illo_probed

isig 0 src dc 0

* One break is driven at a time, first as a voltage and then as a current, because the gate
* and the X node load the break alike at high frequency and a voltage drive alone reads 0 dB there.
.control
set num_threads=1
option klu
op
let vx1 = v(iin)
if abs(vx1 - 1.0) > 0.3
  echo "loop: operating point not valid, X1 at $&vx1 V"
  quit 1
end
alter @v.xdut.vbreak1[acmag] = 1
ac dec 40 10k 1g
let t_voltage = -v(iin) / v(xdut.f1)
wrdata voltage1.txt t_voltage
alter @v.xdut.vbreak1[acmag] = 0
alter @i.xdut.ibreak1[acmag] = 1
ac dec 40 10k 1g
let i_break = i(v.xdut.vbreak1)
wrdata current1.txt i_break
alter @i.xdut.ibreak1[acmag] = 0

alter @v.xdut.vbreak2[acmag] = 1
ac dec 40 10k 1g
let t_voltage = -v(xdut.x2) / v(xdut.f2)
wrdata voltage2.txt t_voltage
alter @v.xdut.vbreak2[acmag] = 0
alter @i.xdut.ibreak2[acmag] = 1
ac dec 40 10k 1g
let i_break = i(v.xdut.vbreak2)
wrdata current2.txt i_break
alter @i.xdut.ibreak2[acmag] = 0

alter @v.xdut.vbreak3[acmag] = 1
ac dec 40 10k 1g
let t_voltage = -v(xdut.x3) / v(xdut.f3)
wrdata voltage3.txt t_voltage
alter @v.xdut.vbreak3[acmag] = 0
alter @i.xdut.ibreak3[acmag] = 1
ac dec 40 10k 1g
let i_break = i(v.xdut.vbreak3)
wrdata current3.txt i_break
alter @i.xdut.ibreak3[acmag] = 0
.endc
.end
