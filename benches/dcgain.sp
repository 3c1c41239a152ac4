* ILLO DC current gain and input-referred offset, from operating points at -5, 0 and +5 uA
.param code=13
.include ../cells/illo_int_c.spice
.include ../cells/illo_int_l.spice
.include ../cells/illo.spice
.include power.inc
.include fixture.inc

xdut vdd 0 iin iout iptat trim4 trim3 trim2 trim1 trim0 illo

isig 0 src dc 0

.control
set num_threads=1
option klu

* ngspice's transient fallback stops after 10 us by default, before the open-loop integrators settle,
* and about one sample in twelve at 1.62 V and -20 C read an offset of several uA from it. A 1 ms run of
* 1 us steps came within 0.3 nA of the Newton solution on a sample where both converge.
optran 1 1 1 1u 1m 0
dc isig -5u 5u 5u
let vx1 = v(iin)
let io = i(vadc)
let ip = i(vpin)

* an op that fell back to a railed state shows at X1
let worst = maximum(abs(vx1 - 1.0))
if worst > 0.3
  echo "dcgain: operating point not valid, X1 off VCM by $&worst V"
  quit 1
end

let gain = (io[2] - io[0]) / (ip[2] - ip[0])
let gain_error_pct = 100 * (gain / 0.5 - 1)
let offset_na = 1e9 * (io[1] / gain - ip[1])
let x1_v = vx1[1]
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_na = $&offset_na"
echo "x1_v = $&x1_v"
.endc
.end
