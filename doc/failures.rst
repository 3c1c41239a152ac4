Design failures
===============

Each note gives what failed, the run that showed it, the cause and the fix. Runs are named by the commit
whose circuits they simulated.

Integrators talked to each other through VCM
--------------------------------------------

The first complete filter (commit 0ff48b1) gave 32.2 dB of attenuation at 2 MHz in the ac bench at tt
(``signoff sim signoff/illo.toml ac --corner tt``), against 54 dB for the ideal ladder. The cut-off at code 13 was 370 kHz. VCM and VCM2 were
diode stacks at 1 uA with a 3.2 pF bypass, so a few kOhm of resistance near 250 kHz. Every OTA1 and op-amp
gate on VCM couples its own X node in through the pair's moving common source, about 3 pF each, and the
OTA2 gates on VCM2 do the same with the op-amp outputs. Ripple on X1 then reached integrator 3 around the
ladder.

We found the nodes by tying each one to ground through 1 uF in scratch copies of commit 0ff48b1 and
rerunning the ac bench at tt: VCM alone gave 35.2 dB, VCM2 alone 37.0 dB, and the dump node or the cascode biases
changed nothing. A 2 kOhm path to ground on VCM and VCM2 gave 45.6 dB, 500 Ohm gave 53.7 dB.

Fix: VCM and VCM2 are now the outputs of pmos followers at 30 uA, with a replica diode that shifts the
reference down by one Vsg. They hold both nodes to 1.77 to 1.95 kOhm at the three corners, flat to 2 MHz
(benches/cells/bias_zout.sp). With the first op-amp (commit 22ac14a) the ac bench then gave 57.2 dB and
the tone bench 55.4 dB of ripple suppression at tt. The supply bench at tt read 338 uA before and 401 uA
after, still inside the 500 uA of the specification.

The op-amp was designed for a tenth of its load
-----------------------------------------------

The op-amp was first sized for 0.35 pF. In place it drives the gates of 63 OTA2 units, 2.2 pF at code 0 to
2.9 pF at code 31 (op-amp block testbenches), and its 4 uA output stage was too weak for that. On commit
22ac14a the lag bench at tt (``make lag``) read -9.3 to -13.8 degrees of net excess phase. A scratch copy
of the lag bench that split integrator 1 at code 13 gave -5.9 degrees in the op-amp, -3.8 in OTA2 and -0.9
at the X node (the lag bench now prints this split). In the whole sign-off run of the same circuits the
trim bench landed code 14 at tt with a 361 kHz cut-off, 12 codes above the best code.

Fix: a 12 uA output stage (64 uS), Cc of 2 pF with longer degeneration triodes to keep B, and a nulling
device retuned in place. The op-amp block testbenches now load the op-amp with the 63 OTA2 units. On
commit 9cb6c4a the lag bench at tt reads -0.13 to +0.08 degrees at code 13 and +0.7 to -1.0 degrees from
code 0 to 31. The price is a nulling zero near 1.2 MHz, which flattens the op-amp between the zero and its
output pole, so the attenuation at 2 MHz fell from 57 to 38.7 dB at tt (whole sign-off run of commit
9cb6c4a, where fast_hot reads 35.95 dB).

Balance capacitors lagged integrators 2 and 3
---------------------------------------------

MIM capacitors of 1.0 pF at X2 and 0.5 pF at X3 were meant to match the 0.5 pF of the source at X1. The
trim and every bench take the filter's input at the iin pin, so the source's capacitance is outside the
filter, and the capacitors only added 1 degree of lag to integrators 2 and 3. A scratch run of the lag bench
at tt, with the new op-amp before its nulling device was retuned, read -3.2, -4.2 and -4.4 degrees at code
13. Both capacitors were removed. On commit 9cb6c4a the lag bench at tt puts the three integrators within
0.25 degrees of each other at every code.

Wide mirror copies read off their diode
---------------------------------------

On a first draft of the bias cell, its block testbench showed a single wide pmos copy of the narrow PTAT
input diode 9% off at tt. That run was not kept. Every bias
mirror is now built of equal 1 uA fingers (pmos W 4, nmos W 2), repeated as instances. The VCM followers
are the exception, since their current does not set a gain.

The nulling device ran out of headroom at fast_hot
--------------------------------------------------

With the op-amp's triode nulling device and its replica diode on a vss body, the replica node ran into
vdd at fast_hot and the replica current collapsed, so the zero moved. This was seen in the op-amp block
testbench on a first draft, and that run was not kept. Both devices now sit in their own p-well with the
body on the source.

A weak-inversion op-amp output device lifted stage one
------------------------------------------------------

A wide output device (W 40, L 2) gave 99 uS, but its lower Vsg lifted the first-stage output about 0.3 V
above the mirror diode. At fast_hot the mirror output device left saturation, A0 fell to 51 dB and the
systematic offset reached 22 mV (op-amp block testbenches on an intermediate version of the cell, runs not
kept). The output device now keeps the mirror's
density at L 4 (W 12), and the current was raised instead.

The nulling replica ran near threshold
--------------------------------------

With the replica diode at W 1, L 8 the nulling resistance came out 18% high at slow_cold (op-amp block
testbenches, runs not kept), so the zero did
not follow 1/gm of the output stage. At W 0.5 the diode runs well above threshold, and the resistance stays
within -3% and +7% of tt over the corners.

Testbench traps
---------------

In an ngspice vector list, ``0.4 -0.15`` is read as a subtraction, so a step list lost its last value.
Negative values are written in parentheses. Vectors made with ``let`` before a ``tran`` are gone after it,
because the analysis opens a new plot, so thresholds for ``meas`` are copied into ``set`` variables first.
In the op-amp testbench the OTA2 outputs were first tied to VCM, whose follower then carried their current
and moved by 6 mV. The outputs are now held by a copy of VCM2.

In the model's block decks a linear ac sweep of two points (``ac lin 2 0.1 250k``) gave one data row, so
every indexed vector failed. The decks sweep three points, 0.1 Hz, 250 kHz and twice it. signoff runs
ngspice in HSPICE compatibility, where every point of a .dc in the op-amp's spread deck started with gmin
stepping and tripled its time, so the mismatch samples sweep three points only. The kit keeps the first
``.option seed`` of a deck and the header brings its own, so a sample deck puts its seed ahead of the header.

A voltage drive alone misread the OTA1 loop
-------------------------------------------

In the whole sign-off run of commit 22ac14a the loop bench printed no margin at any corner: the loop gain
never fell through unity. The bench drove a zero-volt source between X and the OTA1 gate and took
-v(X)/v(gate). Above a few MHz the gate and the X node load the break with similar capacitance, so that
ratio tends to their ratio, near 0 dB, instead of falling with the loop. The bench now adds a current run
at the same break and combines the two (``measure.double_injection``). Its tests include an ngspice loop
with both sides loaded alike. A loop bench run at tt on the same circuits then read 52.9 to 55.2 degrees.

Bench records that a measure could not read
-------------------------------------------

In the same run the thd and fullscale rows were not measured. The thd record spanned exactly four periods,
and rounding left it just short of what the measure asks for. It is now 82 us long. The fullscale deck built its file
names as ``small_$code.txt``, which ngspice reads as a variable named ``code.txt``. The names are now built
with ``{$code}``.

Phase margin from the wrong crossing
------------------------------------

An OTA1 loop measured in place also rises through unity gain at low frequency, where the filter's slower
loops hold the node, and the first phase-margin measure read its margin there. The measure now takes every
crossing where the loop gain falls through unity, with the phase folded into (-360, 0] degrees so that a
phase past -180 gives a negative margin, and reports the worst. Its tests in tests/test_measure.py include
a loop with a rising crossing and one with three falling crossings in either order.

Netlist expansion dominated the trim bench
------------------------------------------

A batch run of the trimrange deck at tt (commit 22ac14a circuits, about 1100 MOSFETs) took 86 s, of which
56 s were analyses, so reading and expanding the kit's devices cost about 30 s a start. The first trim
bench started a new ngspice for every trial code and every cut-off it measured. The trim
bench now keeps one ngspice session open (``illo.spice.Session``), alters the trim pins and temperature in
place and runs every analysis there. Merging repeated devices into fingers is not a way out, because
fingers change the per-finger width and so the kit's model bin.

Short cascodes gave the filter a systematic offset
---------------------------------------------------

On commit 612c729 the dcgain bench read -299 nA of offset at tt with no mismatch
(``signoff sim signoff/illo.toml dcgain --corner tt``). A 45-unit slice alone, with its inputs shorted and
its outputs held at VCM, put 25 nA of the same sign on every output. The slice cascodes were L 0.5, and their
DIBL let each mirror copy's Vds follow its own drain: the diode-side cascode sits at da (1.19 V), the feed
copies at the nmos mirror gate (0.61 V) and the outputs at X. The pmos mirror devices ran only 90 mV above
Vdsat, so 10 to 20 mV of Vds moved the copies 0.4 to 0.8% off the diode.

Fix: the cascodes and their bias replicas are now L 2 at the same density. The slice's output error fell to
about 0.2% of its half tail, and the dcgain bench reads -80 nA at tt. A wider cascode drop (300 kOhm instead
of 220) would take it lower, but it puts the pmos diode-side cascode 50 mV into triode at fast_hot, because
the lvt threshold there is 0.23 V.

Mismatch and the OTA1 margin cannot both be bought with area
-------------------------------------------------------------

The threshold sensitivities of every slice device in place (benches/cells/slice_sens.sp) and the kit's
Pelgrom coefficients predict 577 nA of offset sigma and 3.9% of gain error (3 sigma) from the slices of
commit 612c729. The pmos mirrors give most of it: each pmos device of a 45-unit slice moves the input
offset by about 49 nA a mV and has a 1.77 mV sigma. For a fixed mirror pole, the error current of a mirror
device goes as A_vt sqrt(gm), so more area alone slows the pole as fast as it improves the match. Longer
mirrors (pmos L 3, nmos L 6) would bring the gain error near 2.5% by scaling the same sensitivities with
the new sigma and gm/Id, but the OTA1 margin in place fell from 44 to 28 degrees (loop bench at tt on
scratch copies of the cells). Meeting 200 nA needs the pmos error current about 3.3 times lower, so the
slice needs another topology (fewer pmos pairs a copy, or degenerated mirrors), not other sizes.

The unity-feedback margin does reach 60 degrees with extra capacitance on OTA1's inverting input: 40 fF a
unit gave 59.4, 63.1 and 64.3 degrees in place at tt, and 48 fF a unit put 5 degrees more lag on each
integrator. A feedforward capacitor of the same size from the slice's non-inverting input to its db node
gives OTA2 the matching lead, and the X node and OTA2 together then move by only 0.4 degrees. It also loads
each op-amp with about 2.2 pF more, which costs the op-amp 2.9 degrees of its own lead, and the margin with
both capacitors at 48 fF was 54.6 degrees. That route needs the op-amp sized for the heavier load, so it is
not in the cells.

The op-amp's lead did not follow process, code or temperature
-------------------------------------------------------------

On commit 9cb6c4a the lag bench put the op-amp between +2.8 and +7.5 degrees at 250 kHz, while the X node
and OTA2 together stayed at -4.6 to -4.8 degrees over five corners and all codes. The lead came from an
nmos triode in series with a MIM Cc, so it followed the MIM corner, and it cancelled the pole of the pmos
output device, which it did not track. The OTA2 gates also loaded that pole with 2.2 to 2.9 pF over the
codes.

Fix (commit bc998a1): the lead now comes from gate-oxide capacitors on the sources of the degenerated pair,
which put a zero at the triode conductance over their capacitance. A pmos follower drives the OTA2 gates
and Cc returns from its output, so the load sits inside the Miller loop and the op-amp's phase moves by
under 0.02 degrees over the codes. Two details mattered. The triodes' replica current was a narrow copy
that drifted 5% between ss and ff (op-amp block testbenches), and the sinks on the second-stage node sat
near triode at sf until the follower was made short and wide. A stage-one testbench with the first-stage
output held at the mirror level was swept over 15 corners to choose the triode inversion level and the
mirror size, and the lead area was set by the lag bench at tt.

On commit bc998a1 the trim bench (``signoff sim signoff/illo.toml trim --corner CORNER``) lands on the best
code at tt, slow_cold and fast_hot, and the trimmed cut-off stays within 245 to 258 kHz at -20, 27 and
85 C. The price is an offset near 3 mV: a smaller mirror lags less, and matches worse.

The model read the integrators too fast
---------------------------------------

The first model built every integrator from its blocks apart (OTA1 and OTA2 slices, the schematic op-amp
with its OTA2 load) and took each integrator's excess phase in place. On the circuits of commit 5a26d27,
``signoff sim signoff/illo.toml model --corner tt`` put its phase at 250 kHz 6 degrees above the trimmed
transistors', so it chose code 13 where the trim found 15, and fc_error_pct read 5.4%. An ac run of the
filter in place at code 13 gave two causes. The drawn integrators' op-amps integrate 4.1% slower than the
schematic op-amp (A_G B of 1.517 and 1.513 against 1.585 Mrad/s), because the extracted wiring loads the
Cc and lead nodes. And the copies that land on each X node deliver 1.5% less than they make, since their
output capacitance (170 fF a copy on the schematic, 360 to 480 fF drawn) draws v_X = inet / gm1 from
them. The ladder built from the in-place transfers with the complex copy ratios gave the filter's phase
within 0.01 degrees, and with unit copy ratios 1.5 degrees high.

Fix: integrators 1 and 3 now enter the model as the drawn integrator run whole with X driven, since its
extracted op-amp cannot be run apart. With that alone the same run read 5.0% (code 14 predicted, 15
found), the copies' loads being still out. Every copy's output conductance and capacitance is measured with
its drive quiet and loads the X node that it lands on, and the ADC's 1 kOhm and 2 pF are on the output.
The same run then read 0.15% (code 15 found and predicted), and slow_cold and fast_hot 1.27% and 0.48%.

The op-amp's own Miller loop has little margin
----------------------------------------------

The opamp_loop bench (double injection at the follower end of Cc, in integrator 2 in place) reads 10.1 to
21.3 degrees at the three corners in the whole sign-off run of commit bb32f2d, against 45 degrees, with
crossovers of 24 to 32 MHz. With the follower inside the Miller loop, the loop's second node is light, so the
loop crosses far above the follower's pole. On a scratch copy at tt, 1 pF from that node to vss gave 55 to 60
degrees and doubling Cc lowered the margin by 0.5 degrees, since Cc is the feedback element of this loop.

The arrangements measured since, all with the follower inside the loop, are below. The loop figures are
from ``signoff sim signoff/illo.toml opamp_loop --corner CORNER --schematic``, worst of codes 0, 13 and 31
(code 31 is the worst in every run), and the block figures from ``benches/cells/opamp_miller.sp``, which
breaks the same loop with the OTA2 load alone.

.. list-table::
   :header-rows: 1

   * - load on oi (commit)
     - in place, tt / slow_cold / fast_hot
     - block, tt
   * - none but the devices (before 95159e5)
     - -1.9 to -1.1 degrees at 56 to 59 MHz (tt only)
     -
   * - gate oxide W 9.25 L 20 and MIM 14.5 by 14.5 um, about 2 pF (fcaba89)
     - 55.9 / 58.6 / 51.9 degrees at 1.6 MHz
     - 87.6 degrees at 2.3 MHz
   * - gate oxide W 6 L 20, about 1 pF (5a83344)
     - 64.2 / 62.4 / 65.9 degrees at 5.9 to 6.0 MHz
     - 72.9 degrees at 4.9 MHz
   * - gate oxide W 3 L 20 (scratch copy)
     -
     - 51.6 degrees at 8.8 MHz

Alone, the 2 pF load gave 88 degrees at every code, but in place the loop at 1.6 MHz still met the
ladder's own loops around the op-amp, whose gain rises with the code, and lost 30 degrees at code 31.
With 1 pF the crossover moves to about 6 MHz, where the ladder's loops are small, while the follower's pole
still leaves 73 degrees alone. Less load reaches the follower's pole (52 degrees at 8.8 MHz). The smaller
load also raises the Miller loop's gain at 250 kHz, so the op-amp's own lag there falls by 3.4 degrees
(``benches/cells/opamp_ac.sp`` at tt reads 9.42 degrees of lead against 6.06), and the lead area must be set
again.

Cc was not returned to oi. With the follower outside the loop its pole (82 uS into the OTA2 gates) would
lag the op-amp by about 2 degrees at 250 kHz, and every change of the OTA2 gate load over the codes would
reach the integrator's phase directly, while the gate-only replicas of the switched slices belong to the
slice and are not built. Inside the loop the OTA2 load moves the op-amp's phase at 250 kHz by under 0.001
degrees from code 0 to 31.

The op-amp after its loop fix misses its matching and phase lines
----------------------------------------------------------------

With the second node at about 1 pF and the lead at W 15.86 L 20 (commit dea8d94), the op-amp block
testbenches and the drawn integrator read as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - line
   * - offset sigma, 30 samples (``benches/cells/opamp_match.sp``, commit 5a83344)
     - 1.99 mV (mean -0.47 mV)
     -
     -
     - 1 mV
   * - A0 (``benches/cells/opamp_ac.sp``)
     - 83.5 dB
     - 82.0 dB
     - 83.4 dB
     - 70 dB
   * - phase at 250 kHz above -90 degrees, codes 0 to 31 (same testbench)
     - 6.05 degrees
     - 6.31 degrees
     - 5.45 degrees
     - within 0.1 of tt
   * - excess_deg over codes 0, 13, 31 (int_c testbench, extracted)
     - -0.02 to 0.37
     - -0.10 to 0.30
     - -0.31 to 0.07
     - within 0.25

The op-amp's phase moves by under 0.001 degrees over the codes, but by +0.26 and -0.60 degrees over the
corners, so the lead does not yet track the Miller loop's residual lag and the first-stage mirror. In the
drawn integrator the codes spread by 0.39 degrees at tt with code 0 high, which comes from outside the
op-amp, and the corners by 0.3 degrees more. No lead area brings all nine values within 0.25 degrees, so
the area is centred (W 20.62 gave 2.77 to 3.62 degrees, W 16 at tt 0.08 to 0.47). The offset of 1.99 mV
is twice its line. It was not traced to its devices here.

With no mismatch the dcgain bench now reads -44.5 nA at tt, -79.5 nA at slow_cold and -9.4 nA at
fast_hot (``signoff sim signoff/illo.toml dcgain --corner tt,slow_cold,fast_hot --schematic``, commit
dea8d94), against -90.0, -90.3 and -117.4 nA before. The slice alone accounted for about -41, -87 and -13
nA on commit c84c551, so the op-amps' share is now small and slow_cold misses 50 nA through the slice.
The fullscale bench at tt reads 0.36% (code 13) and 0.18% (code 0) on the same commit (``signoff sim
signoff/illo.toml fullscale --corner tt --schematic``), against 22.2% before. The trim bench at tt on
the schematic (``signoff sim signoff/illo.toml trim --corner tt --schematic``, commit dea8d94) lands one
code from the best, with 243.3 kHz at 27 C, 237.1 kHz at -20 C and 248.6 kHz at 85 C, so the drift is
2.35% and 2.19% against 0.43% before. The schematic lag bench was not rerun with the new lead.

The source lead flattened the stopband
--------------------------------------

On commit 271750a the ac bench read 31.0 to 35.0 dB of attenuation at 2 MHz at the three corners
(``signoff sim signoff/illo.toml ac --corner tt,slow_cold,fast_hot``, integrators 1 and 3 extracted),
against 35 dB, and the ripple rows of the tone bench followed it. The integrator's gain above 1 MHz no
longer fell as 1/f. With the lead capacitors at W 1 L 1 the integrator lagged 13.5 degrees at 250 kHz,
6.0 of them in the op-amp itself, and a lead that cancels that much puts its zero near 1 MHz. The lead
doublet of the degenerated pair then lifted the op-amp's gain about 2 times at 2 MHz and 9 times at
8 MHz.

Cause: the op-amp's own nondominant poles. We split its 6.0 degrees by probing the drain currents of
the pair and the mirror in place. The Miller loop with 1 pF on oi gave about 3.2 degrees, the load
mirror's doublet about 1.2 and the pair about 1.6. The last is a pole of the degenerated pair at about
(1 + gm R) / (R Cgs), near 9 MHz for W 30 L 8.

The arrangements below were measured on scratch copies of the op-amp of commit 271750a in the int_c
testbench at tt on the schematic, code 13, with the lead at W 1 L 1 (``signoff sim
signoff/illo_int_c.toml int_c --corner tt --schematic`` with an ac sweep in place of its single point).
The margins are from ``benches/cells/opamp_miller.sp`` at tt, worst of codes 0, 13 and 31.

.. list-table::
   :header-rows: 1

   * - arrangement
     - op-amp lag at 250 kHz
     - op-amp supply
     - own loop, block
   * - commit 271750a
     - 6.03 degrees
     - 21.9 uA
     - 72.9 degrees at 4.9 MHz
   * - second stage doubled (four branches of W 9 L 6)
     - 4.50
     - 28.3 uA
     -
   * - follower at 10 uA, oi load W 6 L 20
     - 6.03
     - 29.4 uA
     -
   * - follower at 10 uA, oi load W 3 L 20
     - 4.40
     - 29.4 uA
     - 63.1 degrees at 9.7 MHz
   * - follower at 10 uA, oi load W 2 L 20
     - 3.86
     - 29.4 uA
     - 49.4 degrees at 13.6 MHz
   * - follower at 4 uA, oi load W 2 L 20 behind 20 kOhm
     - 3.88
     - 21.9 uA
     - 57.6 degrees at 15.6 MHz
   * - follower at 10 uA, oi load W 2 L 20 behind 20 kOhm, reference branch at 1 uA
     - 3.88
     - 24.9 uA
     - 66.8 degrees at 16.4 MHz (46.7 behind 36 kOhm), read with the reference at 2 uA
   * - the same, mirror and second stage W 4.5 L 3
     - 2.95
     - 24.9 uA
     - 92.7 degrees at 17.4 MHz
   * - the same, input pair W 30 L 4 (commit bd0c3a1)
     - 2.13
     - 24.9 uA
     - 92.6 degrees at 17.5 MHz

The follower's current alone does not move the lag, because the Miller loop's gain at 250 kHz is set by
the second stage's gm over the load on oi. It only allows a smaller load, since the follower's pole into
the OTA2 gates bounds the loop's crossover. The resistor behind the oi load puts a zero near that
crossover. With an ideal follower the lag fell only to 5.46 degrees, and with no oi load at all to 2.79.

Fix (commit bd0c3a1, lead W 13.55 on commit 7b9d251): the last arrangement of the table. The resistor
behind the oi load is now 22 kOhm, because the layout script drew the 20 um resistor with a bend that
failed the kit's poly.1a width rule in Magic's DRC (``signoff run signoff/illo_int_c.toml --only
drc,lvs``). At 22 um DRC and LVS pass, and the drawn integrator moves by under 0.001 degrees. The
reference branch of the follower runs at 1 uA, so the op-amp takes 23.3 uA in its block testbench
against 20.5 uA. ``benches/cells/opamp_ac.sp`` at tt with the lead at W 1 L 1 reads 2.16 degrees of lag
at codes 0, 13 and 31 and an A0 of 79.6 dB. The runs on the two commits read as follows.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - attenuation (``ac``, e0a5f9b)
     - 41.8 dB
     - 46.0 dB
     - 37.3 dB
     - 35 dB
   * - opamp_loop (``opamp_loop --schematic``, e0a5f9b)
     - 95.6 degrees at 20.5 MHz
     - 93.2 degrees at 18.8 MHz
     - 97.0 degrees at 19.7 MHz
     - 45 degrees
   * - int_c_excess_phase, codes 0 / 13 / 31 (drawn, e0a5f9b)
     - +0.44 / -0.14 / -0.21
     - +0.16 / -0.39 / -0.45
     - +0.44 / -0.11 / -0.18
     - within 0.25
   * - supply_current (``supply``, 7b9d251)
     - 479.0 uA
     -
     -
     - 500 uA
   * - full_scale (``fullscale``, 7b9d251)
     - 0.83%
     -
     -
     - 2%
   * - cutoff_trimmed and trim_search (``trim``, 7b9d251)
     - 244.3 to 259.1 kHz, 0 codes
     -
     -
     - 230 to 270 kHz, 1 code
   * - systematic_offset (``dcgain --samples 0``, 7b9d251)
     - -75.4 nA
     -
     -
     - 50 nA

Every run is ``signoff sim signoff/illo.toml BENCH --corner CORNER`` with integrators 1 and 3 extracted,
and ``signoff sim signoff/illo_int_c.toml int_c`` for the drawn integrator. The lead now cancels about 9
degrees where it cancelled 13.5. Three faults remain. The drawn integrator's codes spread by 0.6
degrees at every corner, against 0.02 on the schematic, so no lead area brings all nine values within
0.25 degrees, and the area is centred. fast_hot keeps 37.3 dB, because the lags of node X, OTA2 and
OTA1's loop (about 7.5 degrees) still need the lead. The smaller mirror and pair cost matching:
``benches/cells/opamp_match.sp`` reads 3.67 mV of offset sigma over 30 samples (mean -0.81 mV) on
commit 7b9d251, against 1.99 mV on commit 5a83344 and a line of 1 mV. With the mirror and the second
stage back at W 9 L 6 and the rest unchanged (a scratch copy), the op-amp lags 3.01 degrees instead of
2.13. With no mismatch the dcgain bench (``--samples 0``) reads -75.4 nA at tt on commit 7b9d251 and
-77.4 nA with the op-amp of commit 271750a, so the systematic offset does not come from the op-amp. In
the filter the offset sigma rose from 573 nA (whole run of commit 271750a) to 774 nA (``signoff sim
signoff/illo.toml dcgain --corner tt --samples 30`` on commit 03b306f), so the stopband was bought with
the op-amps' matching. Fix, not made: a load mirror of more area at the same pole, or a degenerated load,
to bring the op-amp back to 1 mV without its 0.9 degrees of extra lag.

Regular pmos mirrors took off only half of the offset
-----------------------------------------------------

The folded slice of commit 9569d1d read 701 nA of offset sigma and 4.32% of gain error (3 sigma) over 30
samples at tt. With the pmos mirror devices changed to pfet_01v8 (commit c84c551) the same run read 640 nA
and 4.42% (``signoff sim signoff/illo.toml dcgain --corner tt --schematic --samples 30``). The threshold
sensitivities show why: the nmos mirrors, at the minimum width a unit and L 2, run in weak inversion at
gm/Id near 20 and carry as much as the pmos devices (56 and 64 nA a device in an OTA1). Lowering their
gm/Id needs a longer device, whose gate slows the mirror poles shared by OTA1 and OTA2. The cells keep
the pfet_01v8 mirrors, which also leave more headroom at slow_cold (85 against 49 mV). The three
offset attempt records hold the runs, and the offset budget corrects the bound.

The DC gain error is bought only with mirror poles
--------------------------------------------------

The gain error of the folded slice (4.42% at 3 sigma, 4.19% from the sensitivities) comes from the OTA2
copies, about half from the nmos and half from the pmos mirror devices. Longer mirrors were tried on
scratch copies of the cells of commit c84c551, with the sensitivity bench and the loop bench at tt:

.. list-table::
   :header-rows: 1

   * - mirrors
     - gain error, 3 sigma (sensitivities)
     - stability_load at tt
   * - nmos L 2, pmos L 2 (the cells)
     - 4.19%
     - 65.4 degrees
   * - nmos L 3
     - 3.59%
     - 58.9 degrees
   * - nmos L 4
     - 3.31%
     - 52.2 degrees
   * - nmos L 4, pmos L 3
     - about 2.7% (scaled)
     - 48.6 degrees
   * - nmos L 4, pmos L 3, X capacitor 1.5 times
     - about 2.7% (scaled)
     - 57.6 degrees

The nmos mirrors sit in weak inversion, where a longer device lowers gm/Id only a little, so the error
falls about as the root of the area while the pole falls as the area. Meeting 3% needs both mirror types
about twice as long, and the margin then needs more than 1.5 times the X capacitor, whose lag at 250 kHz
grows with it past what the op-amp's lead cancels (design review finding 23). More rest current would
keep the poles, but the slices already draw 279 uA of the 476. The cells keep L 2, and
the row stays open.

The op-amps set most of the systematic offset
---------------------------------------------

With no mismatch the dcgain bench reads -90.0 nA at tt, -90.3 nA at slow_cold and -117.4 nA at fast_hot
on commit c84c551, against 50 nA. At tt it reads -87.3 nA at -20 C and -101.0 nA at 85 C, and at
ss, 1.62 V and 85 C -98.4 nA. An operating point of the filter with no input puts all three X nodes
263 uV above VCM at tt and 589 uV at fast_hot, which is the op-amps' own systematic offset; through gm1
it gives about -46 and -94 nA. A 45-unit slice alone, inputs shorted and outputs held at VCM, puts
-3.4 nA on every output at tt, -7.3 nA at slow_cold and -1.0 nA at fast_hot, about -41, -87 and -13 nA
in the filter. The slice part comes from the cascodes (L 2, a gain near 190), whose drains sit at X
while the diode sides sit 0.3 to 0.4 V away, so each copy runs 0.05% off its diode. With lvt mirrors the
pmos diode side sat above X and the slice part had the other sign (+6.6 nA an output), which hid the
op-amps' share. A fold gate reference of W 11.56 instead of 12.84 moved the tt figure to -112.7 nA, so
the fold current is not a usable trim. Cascodes at L 4 and twice the width (with their bias replicas)
took the tt figure to -72.6 nA, and nmos cascodes alone to -79.9 nA, but the loop bench then read no
clean crossing in integrators 2 and 3 (scratch copies, tt), so the cells keep L 2. Fix: none yet. The op-amps' offset is the larger part and it
rises with temperature, so the slice cannot cancel it at every corner.

The OTA2 tail is below the peak state at code 0 when cold
---------------------------------------------------------

At -20 C the PTAT tail of a unit is 0.843 of its 0.2692 uA, so integrator 1's OTA2 has 7.26 uA at code 0
and 7.49 uA at code 1, against the 7.9 uA peak state for 10 uA at 250 kHz. The fullscale bench reads
22.2% (code 0) and 15.5% (code 13) at tt, 24.8% and 25.3% at slow_cold, and 14.8% and 6.7% at fast_hot
(``signoff sim signoff/illo.toml fullscale --corner CORNER --schematic``, commit c84c551). Most of it is
the op-amp's degeneration (design review finding 18), but the slice alone misses 2% as well. Its share
comes from ``python3 benches/cells/slice_fullscale.py`` (one OTA2 slice, outputs held at VCM, tail
copied from the bias, describing-function gain at each peak against the small-signal gm):

.. list-table::
   :header-rows: 1

   * - corner
     - 32 units (code 0), 7.9 uA
     - 45 units (code 13), 7.9 uA
     - 45 units, 5.0 uA
     - largest output, 45 units
   * - tt, 1.8 V, 27 C
     - -13.6%
     - -3.7%
     - -1.3%
     - 10.1 uA
   * - ss, 1.62 V, -20 C
     - clipped (5.7 uA at most)
     - -6.9%
     - -2.2%
     - 8.0 uA
   * - ff, 1.98 V, 85 C
     - -5.0%
     - -2.2%
     - -0.8%
     - 12.5 uA

The largest output is twice the fold current less the tail, because a fold node runs dry when its side
of the pair takes more than the fold source gives. The fold sources carry 0.907 of the tail at tt, so
the output stops at 0.81 of the tail. Fold sources at the full tail would take about 44 uA more, and
the pair's own degeneration (gm R near 1 a side) is too weak for 2% at two thirds of the tail. Codes 0
and 1 at -20 C cannot reach full scale at this density, and 1.8 times the peak state in every slice
tail does not fit in 500 uA.

The pmos output pair has no room at the top of the X swing at slow-hot
----------------------------------------------------------------------

At ss, 1.62 V and 85 C VCM rises to 1.05 V, so an X node at the top of its 0.25 V swing leaves the pmos
output copy 0.32 V. The swing bench (``benches/cells/slice_swing.sp`` with the ss library, 85 C and
1.62 V) puts the lvt output cascode 32 mV into triode there (28 mV with lvt mirror devices), while the
mirror device keeps 129 mV. The two margins add to 97 mV, so no cascode bias gives both 50 mV. The iout
copy itself fits: at an ADC node of 1.2 V the worst device keeps 61 mV, and at slow_cold 85 mV. Fix:
none yet; a VCM that does not rise with temperature would give the room.

Strongly inverted mirrors lost their matching to the smaller area
-----------------------------------------------------------------

Commit 69bed6a made every mirror device narrow and short (nmos W 0.0375 L 1.5, pmos W 0.0705 L 1.5 a
unit) to bring gm/Id down from 19.9 to 9.5. The 30-sample run read 1055 nA of offset sigma and 5.20% of
gain error (``signoff sim signoff/illo.toml dcgain --corner tt --schematic --samples 30 -j 2``), worse
than the weak-inversion slice's 640 nA and 4.42%. The device area fell by 15 times where gm/Id fell by
2, so the threshold sigma rose about 4 times and each device's error current about 1.8 times. For a
fixed mirror pole the error current goes as the root of gm/Id, and the area should fall only by the
ratio of gm/Id.

Fix (commit f04ae33): the same W/L at 2.3 times the area (nmos W 0.0775 L 3.1, pmos W 0.116 L 2.5 a
unit), with OTA1's X capacitor raised from W 0.72 to W 1.0 a unit. At W 0.72 the resized slice read
57.3 degrees at tt, and the larger capacitor gives 63.0. The same run reads 2.38% and 606 nA. The
larger X capacitor lags more at 250 kHz: the lag bench at tt puts the net excess phase of the
integrators at -2.5 to -3.0 degrees, against -0.8 to -1.3 on commit 69bed6a, so the op-amp's lead must
grow by about 1.7 degrees (Offset attempt 4 holds the runs). The lead then cancels about 7.7 degrees,
well above the 4 degrees a integrator that the design review allows for cancelled lag, so the mirror
poles and the lead have to be set together.

Attempts on the rows that stay open
-----------------------------------

Each row below was tried three times. The figures are from the runs named, on the schematic unless the
extracted layout is named. Where the row stays missed, its best figure and the reason stand in
signoff/pending.

offset and dc_gain_mismatch
  Attempt 1, slice cascodes at L 2 with matching bias replicas (slice block testbenches and
  ``signoff sim signoff/illo.toml dcgain --corner tt``): the systematic offset fell from -299 to -57 nA,
  the mismatch was unchanged, because the pmos mirrors carry it. Attempt 2, longer mirrors (pmos L 3,
  nmos L 6, scratch copies): scaled from the sensitivities, 2.5% of gain error and 390 nA of offset, but
  the OTA1 margin fell to 28.5 degrees (loop bench at tt), so it was dropped. Attempt 3, the cells of
  commit 29edbb1 with 1.2 times the tail current: 664 nA and 3.13% over 30 samples
  (``signoff sim signoff/illo.toml dcgain --corner tt --samples 30``). The op-amp's own offset was tried
  with three load mirrors in ``benches/cells/opamp_match.sp``: W 4 L 4 gave 4.5 mV, W 6 L 6 2.9 mV and
  W 8 L 8 2.3 mV, while the spread of the stage's phase over the corners grew from 0.39 to 0.75 degrees.
  The cells keep W 6 L 6. The sum and its parts are in doc/offset_budget.rst. The slice topologies
  tried since, each in a record of its own (Offset attempt 1 to 3), read 826 nA and 3.22% (the first slice),
  701 nA and 4.32% (folded, lvt pmos mirrors) and 640 nA and 4.42% (folded, pfet_01v8 mirrors).

stability_load
  Attempt 1, cascodes at L 2 alone: 43.9 degrees at tt. Attempt 2, 40 fF a unit of extra capacitance on
  OTA1's inverting input, on scratch copies: 59.4, 63.1 and 64.3 degrees at tt, slow_cold and fast_hot,
  but 5 degrees more lag in each integrator, and with a matching gate-oxide lead in OTA2 the extra 2.2 pF
  on each op-amp output left 54.6 degrees. Attempt 3, the cells of commit 29edbb1: 44.2, 44.7 and 42.4
  degrees.

full_scale
  Attempt 1, cascodes at L 2 alone: 2.81% at tt, 15.5% at slow_cold, 4.04% at fast_hot. Attempt 2, 1.25
  times the slice density: 2.45%, 1.67% and 2.92%, but 513 uA of supply at tt. Attempt 3, 1.2 times
  (commit 29edbb1): 3.11%, 8.63% and 3.47%, at 468 uA. Tails of 1.8 times the peak state at the lowest
  code do not fit in 500 uA at one slice density. At slow_cold the output also carries a 500 kHz
  harmonic that was not traced. These attempts ran with the first-cut op-amp. With the gate-oxide op-amp
  the whole sign-off run of commit b7d3d13 reads 23.3% at tt, 26.2% at slow_cold and 19.6% at fast_hot,
  because the op-amp's degeneration triodes run in weak inversion and saturate at full scale (design
  review finding 18).

cutoff_trimmed and trim_search
  Attempt 1, the first cut (whole sign-off run of commit 9cb6c4a): 190 to 292 kHz and up to 6 codes from
  the best code, because the op-amp's lead did not track process. Attempt 2, the op-amp with the
  gate-oxide source lead and the follower, on the schematic (``signoff sim signoff/illo.toml trim`` at
  tt, slow_cold and fast_hot on commit bc998a1): 245 to 258 kHz and 0 codes, so both rows were met on the
  schematic. Attempt 3, the same op-amp with integrators 1 and 3 extracted (whole sign-off run of commit
  b7d3d13): 266.6 to 274.8 kHz and 3 codes at every corner. The drawn wiring lags integrators 1 and 3 by
  about 0.5 degrees more than the schematic integrator 2. The lead must be set on the extracted filter,
  with integrator 2 given the same wiring (design review finding 20).

int_c_excess_phase (extracted layout, ``signoff run signoff/illo_int_c.toml``)
  Attempt 1, the first drawing with the first-cut op-amp (commit 78e64bb): +0.46 to -1.02 degrees at tt,
  +2.25 to +0.79 at slow_cold and -0.27 to -1.81 at fast_hot over codes 0, 13 and 31. The op-amp did not
  track process. Attempt 2, the op-amp with the gate-oxide lead and the follower, drawn with fingers of
  at most 28 um (commit 8b76ceb): worst -0.72 at tt, -0.58 at slow_cold and -0.85 at fast_hot. Attempt 3,
  fingers up to 80 um, which cut the extracted devices from 387 to 319 (commit dce3f5f): -0.24 to -0.91
  at tt, -0.09 to -0.77 at slow_cold and -0.35 to -1.05 at fast_hot. The lead was set on the schematic,
  and the drawn wiring (15.4 pF in all) adds 0.3 to 0.9 degrees of lag. The next step is to set the
  op-amp's lead area on the extracted integrator, which the int_c testbench measures in about 25 s.

The extracted netlist slowed every bench
----------------------------------------

With integrators 1 and 3 extracted from the first drawing, the whole sign-off run took 236 CPU minutes
and 52 minutes of wall time (``signoff run signoff/illo.toml`` on commit 0be656b, while other simulations
shared the machine), against 17.5 minutes for the whole schematic run of commit 9cb6c4a. Each finger was its own device, so each integrator had 545 devices
against about 270 in its schematic, and ngspice spends tens of ms a device in netlist expansion at every
start. The drawing now uses fingers up to 80 um (319 devices), and every bench but noise solves with KLU,
which ran a 20 us transient of the tone bench in 175 s of analysis against 259 s with the default solver.

The slice resistors could not be drawn as written
-------------------------------------------------

The folded slice first had its degeneration written as the kit's base resistor model, w = 0.35 sqrt(units)
and l = 511.5/sqrt(units). The kit draws res_high_po only at the fixed widths 0.35, 0.69, 1.41, 2.85 and
5.73 um, and netgen compares a drawn resistor only against the subcircuit of that width
(sky130_fd_pr__res_high_po_0p35 and so on), which lives in the kit's rescap model file and not in the
combined library. LVS of illo_int_c failed on every resistor.

Fix (the slice cells and layout/illo_int_c.tcl on the folded slice): every degeneration resistor is a
0.35 um res_high_po_0p35 of the same resistance, 480 kOhm over the units, and the three configurations
include the kit's rescap model file. At a 0.35 um width the resistors' mismatch adds about 3 nA of
offset sigma to the filter, from the slice sensitivities at tt.

The drawn resistors came out long
---------------------------------

The layout script first drew each resistor as a snake of the schematic length split into segments. The
extracted length then read several percent over the schematic, because each bend and each end contact
adds to the length that the extractor counts. Fix: the script extracts each resistor alone in
build/layout/resistors and trims the segment length until the extracted length is within 0.2% of the
cell's, before it places the resistor.

The filter oscillates at 34 to 42 MHz on the schematic
-------------------------------------------------------

On commit a5ca2ed the step, startup, tone and fullscale benches at tt on the schematic (``signoff sim
signoff/illo.toml BENCH --corner tt --schematic``) carry an oscillation of about 0.1 uA at 34 to 42 MHz
at the output. It grows out of the operating point after about 12 us, with or without a signal, and
shows whenever the maximum step is 20 ns or less. The step bench read 27.8% overshoot and the startup
record never settled. The bias before a5ca2ed gives the same (26.9% overshoot), so the VCM2 change is not
the cause.

Cause: the op-amp's own Miller loop. The opamp_loop bench reads -1.9 to -1.1 degrees of phase margin at
56 to 59 MHz at tt (``signoff sim signoff/illo.toml opamp_loop --corner tt``), against 10.1 to 21.3
degrees at commit bb32f2d. With integrators 1 and 3 extracted the oscillation is weaker, and the step
bench reads 8.06% at tt, but the startup record still ends in a burst of it.

Fix: the op-amp's second node carries about 1 pF of gate oxide, which gives its loop 62.4 to 65.9 degrees
in place (see the note on the op-amp's own Miller loop).

The coupling-copy fault stopped applying
----------------------------------------

The clean-clone CI run of commit 933c7ac failed on the coupling-copy fault: its patch still held the
mirror lines of the weak-inversion slice, so ``patch`` rejected both hunks and the fault could not run.
Fix (commit e019f05): the patch doubles the outn1 copies of the resized slice. Rerun alone
(``signoff run signoff/illo.toml --only faults``), it brings the DC gain to 0.331 to 0.337 at the three
corners, and the dc_gain row catches it.

The DC gain spread grew at the cold end
---------------------------------------

The dc_gain_mismatch row runs its 30 samples at tt, 1.8 V and 27 C, and no mismatch run had reached the
cold end. At 1.62 V and -20 C the same samples read 3.53% against 3% on the circuits of commit 933c7ac
(``signoff sim signoff/illo.toml dcgain --corner tt --samples 30 --at vdd=1.62 --at temp=-20``), and
``make montecarlo-cold`` read 3.28% over 299 of its 300 samples (doc/montecarlo.rst). The project's row
dc_gain_mismatch_cold now runs those 30 samples at tt and slow_cold, both at 1.62 V and -20 C.

Cause: the DC gain is 1/(r1n1 r3n1 + r2n1 r3n2) in the negative-to-positive copy ratios of the three
OTA2, so its spread is theirs. At -20 C the PTAT tails run at 0.84 of their 27 C value and the mobility
is higher, so the mirrors' overdrive falls and the same threshold spread moves each copy more. A copy of
``benches/cells/slice_sens.sp`` at tt, 1.62 V and -20 C puts 0.12 to 0.17% of gain error a sigma on each
signal-path mirror device of the OTA2 of integrators 1 and 2, and 0.13 to 0.33% in integrator 3, whose
positive copy is iout, nmos and pmos alike. No OTA1 device carries more than 0.015%, and the sum is 2.94%
(3 sigma).

Fix (commit b532691): every mirror device of both slice forms has 1.6 times its area, nmos W 0.098 L 3.92
a unit at the same W/L and pmos W 0.16 L 3.16. At the same W/L the longer pmos diode sat 7 mV lower and
left the nmos feed cascode 48 mV at ss, 1.62 V and -20 C (``benches/cells/slice_swing.sp``), so the pmos
W/L is 9% wider, which gives 56 mV against 55 mV before. OTA1 and OTA2 keep one slice design, so their
slower mirror poles cancel in the integrator, and the schematic lag bench at tt moves by 0.01 degrees.
The figures before come from the sign-off run inside ``.ci/run`` on commit 933c7ac, with the cold row
from the run above and int_c_excess_phase from commit e0a5f9b. Those after come from the whole sign-off
runs of commit b532691 (``signoff run signoff/illo.toml`` and ``signoff run signoff/illo_int_c.toml``).

.. list-table::
   :header-rows: 1

   * - row
     - before
     - commit b532691
   * - dc_gain_mismatch_cold at tt / slow_cold
     - 3.53% / not run
     - 2.22% / 2.34%
   * - dc_gain_mismatch at tt, 27 C
     - 2.88%
     - 1.81%
   * - offset
     - 774 nA
     - 567 nA
   * - systematic_offset at tt / slow_cold / fast_hot
     - -75.4 / -114.5 / -52.4 nA
     - -67.5 / -102.2 / -47.1 nA
   * - full_scale at slow_cold, code 0
     - 22.5%
     - 22.9%
   * - stability_load, worst
     - 71.3 degrees
     - 66.9 degrees (fast_hot)
   * - attenuation and function, worst
     - 37.3 and 37.4 dB
     - 36.2 and 36.3 dB (fast_hot)
   * - cutoff_trimmed, worst
     - 268.3 kHz
     - 268.9 kHz (slow_cold, 85 C)
   * - int_c_excess_phase
     - -0.45 to +0.44 degrees
     - -0.51 to +0.44 degrees

``make montecarlo-cold`` reads 2.63% over all 300 samples on commit 77ff546, which adds the dcgain
bench's settled operating point of the next note. full_scale, the one listed miss that moved the wrong
way, reads 22.9% against 22.5%, 1.8% worse. The slower mirror poles cost OTA1 about 4 degrees and the
stopband about 1 dB, and codes 13 and 31 of the drawn integrator lag 0.06 degrees more. The loop bench's
operating point at tt and slow_cold now converges only by ngspice's transient fallback. A copy of its
deck at tt that prints the state after that operating point puts X1 to X3 within 1.0 mV of VCM, so the ac
runs start from the filter's own operating point and the margins stand.

The dcgain bench took offsets from an unsettled operating point
---------------------------------------------------------------

In ``make montecarlo-cold`` on commit e7e4106, 23 of the 300 samples read offsets of 3.9 to 16.3 uA, and
sample 68 failed. In each of them gmin and source stepping failed at 0 uA, and ngspice fell back to its
transient operating point, which runs 10 us by default and ended before the open-loop integrators
settled. The bench's X1 window of 0.3 V let 23 of those states through, and their DC gain, taken from the
points at -5 and +5 uA that converged, was right. On commit b532691 the same target read 20 such offsets
and 4 failures, sample 2 among them. Fix (commit 77ff546): the dcgain deck runs the fallback for 1 ms in
1 us steps (``optran``). A sample whose Newton iteration converges reads exactly as before, and none of
the dcgain runs of the whole sign-off run of commit b532691 took the fallback. Forced on sample 1, the
settled fallback came within 0.3 nA and 0.01% of gain of the Newton solution.
