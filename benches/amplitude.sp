* ILLO gain against input amplitude at 50 kHz and 250 kHz, code 13
.param code=13
.include ../cells/illo_int_c.spice
.include ../cells/illo_int_l.spice
.include ../cells/illo.spice
.include power.inc
.include fixture.inc

xdut vdd 0 iin iout iptat trim4 trim3 trim2 trim1 trim0 illo

isig 0 src dc 0 sin(0 1u 50k)

.control
set num_threads=1
option klu
save i(vadc) i(vpin)

* 50 kHz as in the thd bench, recorded from 30 us so that the last two periods have settled
foreach level 1u 2u 4u 6u 8u 10u
  alter @isig[sin] = [ 0 $level 50k ]
  tran 50n 72u 30u 50n
  set record = a50k_{$level}.txt
  wrdata $record i(vadc) i(vpin)
end

* 250 kHz as in the fullscale bench
foreach level 1u 2u 4u 6u 8u 10u
  alter @isig[sin] = [ 0 $level 250k ]
  tran 20n 40u 0 20n
  set record = a250k_{$level}.txt
  wrdata $record i(vadc) i(vpin)
end
.endc
.end
