* ILLO net excess phase of each integrator in place at 250 kHz, output current against net input current,
* at codes 0, 13 and 31, with integrator 1 split into its X node, op-amp and OTA2
.param code=13
.csparam supply={vdd}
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
foreach code 0 13 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let vx1 = v(iin)
  if abs(vx1 - 1.0) > 0.3
    echo "lag: operating point not valid at code $code, X1 at $&vx1 V"
    quit 1
  end
  ac lin 1 250k 250k
  let net1 = i(vpin) + i(v.xdut.vx1n) + i(v.xdut.vx2n)
  let net2 = i(v.xdut.vx1p) + i(v.xdut.vx3n1)
  let net3 = i(v.xdut.vx2p) + i(v.xdut.vx3n2)
  let excess1 = 180 / pi * cph(i(v.xdut.vx1p) / net1) + 90
  let excess2 = 180 / pi * cph(i(v.xdut.vx2p) / net2) + 90
  let excess3 = 180 / pi * cph(i(v.xdut.vx3p) / net3) + 90
  echo "excess1_deg_code$code = $&excess1"
  echo "excess2_deg_code$code = $&excess2"
  echo "excess3_deg_code$code = $&excess3"

  * integrator 1 split into X node, op-amp and OTA2
  let vin1 = v(iin) - v(xdut.vcm)
  let node1 = 180 / pi * cph(vin1 / net1)
  let amp1 = 180 / pi * cph(v(xdut.xint1.op) / vin1) + 90
  let ota2_1 = 180 / pi * cph(i(v.xdut.vx1p) / (v(xdut.xint1.op) - v(xdut.vcm2)))
  echo "node1_deg_code$code = $&node1"
  echo "amp1_deg_code$code = $&amp1"
  echo "ota2_1_deg_code$code = $&ota2_1"
end
.endc
.end
