* ILLO trim range: -3 dB cut-off at each of the 32 codes
* The trim pins are altered in place, because a reset would expand the netlist again.
.param code=0
.csparam supply={vdd}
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
save i(vadc) i(vpin)
let k = 0
while k < 32
  let rest = k
  foreach bit 0 1 2 3 4
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  ac dec 40 10k 3meg
  let hdb = db(i(vadc) / i(vpin))
  meas ac dc_db find hdb at=10k

  * ac solves its own operating point, so a railed one shows as a wrong gain instead of costing
  * a second solution
  if abs(dc_db + 6.02) > 1
    echo "trimrange: operating point not valid at code $&k, gain $&dc_db dB at 10 kHz"
    quit 1
  end
  let target = dc_db - 3
  let fc = 0
  meas ac fc when hdb=$&target fall=1
  if fc <= 0
    echo "trimrange: no -3 dB point at code $&k"
    quit 1
  end
  echo "$&k $&fc" >> fc_codes.txt
  let k = k + 1
end
.endc
.end
