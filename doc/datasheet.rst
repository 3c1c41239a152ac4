ILLO datasheet
==============

Trimmed third-order Butterworth current-mode lowpass, 250 kHz, for SKY130 at 1.8 V
-----------------------------------------------------------------------------------

ILLO is a hard macro that filters a current. It takes the buck regulator's inductor-current sense signal,
up to 10 uA peak, and passes it to the ADC with a current gain of 0.5 and a -3 dB cut-off of 250 kHz, so
that the regulator's 2 MHz switching ripple stays out of the control loop. It runs from one supply of 1.62
to 1.98 V between -20 and 85 C, takes its bias from the chip's 2 uA PTAT current, and has no clock. The
cut-off is set once, at 27 C on the tester, by a 5-bit code on five static pins.

Inside, three active-only current-mode integrators simulate a doubly terminated LC ladder in leapfrog
form. In each integrator an input OTA tied as 1/gm1 turns the net current at node X into a voltage, an
open-loop two-stage Miller op-amp integrates it with its gain-bandwidth B, and a dual-output OTA with
cascode mirrors returns the state as currents of both signs. The trim code switches binary-weighted slices
of the output OTAs, so each integrator's gain A_G B grows linearly with the code.

Application
-----------

.. code-block:: text

   buck inductor current --> sense --> iin [ILLO] iout --> ADC (node held at 0.6 to 1.2 V) --> control loop
                                             |  |
                              chip PTAT 2 uA +  + trim[4:0] on pins, set on the tester at 27 C

The sense stage must sink or source the signal into iin, a node that ILLO holds near 1.0 V, with a source
capacitance near 0.5 pF. The ADC input must hold iout between 0.6 and 1.2 V. Every figure below was taken
with the benches' source of 1 MOhm and 0.5 pF, an ADC of 0.9 V behind 1 kOhm and 2 pF, the PTAT current fed
through 10 MOhm, and the trim pins driven through 1 kOhm.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iin
     - input
     - signal current into X1, held near 1.0 V; 10 uA peak to the cut-off, ripple of at most 2 uA peak above
   * - iout
     - output
     - 0.5 times the filtered current, sourced positive, into a node between 0.6 and 1.2 V
   * - iptat
     - input
     - 2 uA PTAT bias current, sunk
   * - trim4 to trim0
     - input
     - trim code, CMOS levels, static; trim4 is the most significant bit

Block diagram
-------------

.. code-block:: text

                 +------- -x1 (source termination) ------+
                 v                                       |
    iin --> (X1) [OTA1 | op-amp | OTA2] --+x1--> (X2) [2 x OTA1 | op-amp | OTA2] --+x2--> (X3) [OTA1 | op-amp | OTA2] --+x3--> iout
                 ^                                       |   ^                          |     ^  |
                 +---------------- -x2 ------------------+   +---------- -x3 -----------+     +--+ -x3 (load termination)

    iptat --> [illo_bias: tails, cascode biases, VCM and VCM2 followers, dump node]
    trim[4:0] --> [illo_dac x 3: switched slice tails of each OTA2]

Integrators 1 and 3 are the drawn block illo_int_c, 550,170 um2 each on commit b532691. Integrator 2, the bias and the DACs
are schematic with junction areas and estimated wire loads.

.. image:: illo_int_c_layout.png
   :width: 600
   :alt: layout of illo_int_c

Electrical characteristics
--------------------------

The table comes from the whole sign-off run of commit b532691 (``signoff run signoff/illo.toml``, read
from its spec/values.csv and spec/table.md by doc/plots/table.py), at tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low). Every row ran with
integrators 1 and 3 extracted from the drawn illo_int_c (capacitance only) and the rest from schematics.
signoff's own status says "on the schematic" because the filter as a whole is not drawn. The rows that do
not trim run at code 13. The mismatch rows (offset, dc_gain_mismatch) are 30 seeded samples at tt, 1.8 V
and 27 C, and dc_gain_mismatch_cold runs the same samples at tt and slow_cold, both at 1.62 V and -20 C
(2.22% and 2.34%). noise and cutoff_drift are stretch rows, and full_scale, opamp_loop,
output_compliance, systematic_offset and dc_gain_mismatch_cold are the project's own. The trim bench
reads cutoff_drift at 1.8 V only, so that row is met at 1.8 V and fails at 1.62 V and 85 C on the slow
corner. The drawn integrator's own row, int_c_excess_phase (``signoff run signoff/illo_int_c.toml`` on
commit b532691), reads -0.51 to +0.44 degrees against 0.25 degrees either way.

.. include:: main_table.rst

Typical curves
--------------

Each plot names its runs below its axes. "Schematic" is benches/schematic.toml, every cell from its
schematic; "extracted" is signoff/illo.toml, integrators 1 and 3 extracted from the drawn illo_int_c. Every
plot shows the circuit before the slice and op-amp redesign (runs of commits bb32f2d, eaf9075 and b7d3d13),
and none was drawn again since, so their figures differ from the table above.

.. image:: response.png
   :alt: trimmed magnitude and phase at tt, slow_cold and fast_hot, schematic and extracted

Magnitude and phase after the trim at tt, slow_cold and fast_hot, each at the corner's own temperature and
supply, on the circuit before the slice and op-amp redesign.

.. image:: trim_law.png
   :alt: cut-off against trim code at three corners

The trim law: -3 dB cut-off against code at the three corners (extracted), on the circuit before the slice
and op-amp redesign.

.. image:: amplitude.png
   :alt: gain change against amplitude at 50 kHz and 250 kHz

Gain change against input amplitude at 50 kHz and 250 kHz, code 13 (extracted), on the circuit before the
slice and op-amp redesign. The full_scale row of the table gives the present circuit at 250 kHz.

.. image:: offset.png
   :alt: offset histogram from the 300-sample Monte Carlo run

Input-referred offset over 300 seeded mismatch samples at tt (schematic), with the normal curve of the
model's predicted sigma and the specification's 200 nA, on the circuit before the slice and op-amp
redesign.

.. image:: excess_phase.png
   :alt: excess phase of each integrator against frequency

Excess phase of each integrator in place against frequency at tt, code 13 (extracted), on the circuit
before the slice and op-amp redesign. The trim's sensitivity is 1.05% of cut-off a degree in integrator 1
or 3 and 1.85% in integrator 2.

Trim procedure
--------------

The trim is a tester procedure in Python (illo/trim.py, run by benches/trim.py), done once at 27 C and
1.8 V.

1. Apply a tone of 2 uA peak at 250 kHz to iin through the source impedance.
2. Record the current at the iin pin and the current into the ADC for 32 us, and discard the first 12 us,
   which leaves 5 whole periods.
3. Take the phase of iout against the pin current at 250 kHz from the fundamental of each over the whole
   periods, wrapped into (-315, 45] degrees.
4. Search the code from its most significant bit down: keep a bit while the phase at the trial code is
   still below -135 degrees. Then compare the found code with the next one up and keep the one whose phase
   lies nearer -135 degrees. The search measures at most 6 codes.
5. Set the found code on the trim pins.

The procedure stops with an error, and no code is set, when the record is garbled or holds a
non-number, the settling time is not inside the record, fewer than 5 whole periods remain, the pin current
has no tone at 250 kHz (a tone at another frequency, such as twice it, is caught here), iout has no tone, or any
phase lies outside -225 to -45 degrees, the range of a working third-order lowpass (a swapped sign or a
broken part). tests/test_trim.py holds these cases.

Model
-----

illo/model.py predicts the trim and the spread from block runs at each corner, as doc/model.rst explains.
Its figures are the model's, and none of them stands in for a transistor row.

In the whole sign-off run of commit b532691 the model's trimmed cut-off agrees with the transistors'
within 0.82% at tt, 1.76% at slow_cold and 0.02% at fast_hot (model_agreement). The model's code
choices, spread and noise were last recorded on the circuit before the slice and op-amp redesign
(doc/model.rst), so they are not quoted here.

On the transistors the same run reads an offset sigma of 567 nA and a DC gain error of 1.81% (3 sigma)
over its 30 samples at tt, 1.8 V and 27 C. Its noise estimate from .noise of the whole filter is 12.7 to
13.4 nA over the three corners.

What is not met
---------------

These items of signoff/pending are open, with their best figures and reasons, as the file has them:

.. include:: ../signoff/pending
   :literal:

The crossings that the three corners leave out (``make crossings``) and the 300-sample Monte Carlo run
(``make montecarlo``) were last run on the circuits of commit b7d3d13, before the slice and op-amp
redesign (doc/crossings.rst and doc/montecarlo.rst), so their figures are not quoted here.
