Design review
=============

The plan was reviewed against the specification before any circuit was designed, and a second set of
cases was found later by reading the plan and the specification. Every case below was worked with the
plan's numbers. The table keeps the failing case, how much it matters, what we did and which test or run
covers it. Where a row is still open it stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A trim law of gm2 going as the square root of the DAC current reaches only 1.2 times typical at
       code 31, so a die 20% slow stops at code 31 near 239 kHz with no spare code.
     - blocks trim_spare_high
     - OTA2 is a fixed slice of 32 units plus switched slices of 16, 8, 4, 2 and 1, so gm2 is linear in
       the code (0.71 to 1.40 of typical).
     - trimrange bench at every corner (trim_step, trim_spare_low, trim_spare_high)
   * - 2
     - A trim that changes the OTA2 current density moves its mirror poles while those of OTA1 stay,
       which adds about 1 degree of lag at low codes and puts the trimmed cut-off 4% high at fast_hot.
     - blocks cutoff_trimmed
     - Every transconductor is the same slice at one current density, and the DAC switches whole slice
       tails. The unused OTA1 outputs end at the dump node so that its devices stay in saturation.
     - lag bench at codes 0, 13 and 31 (``make lag``)
   * - 3
     - Errors printed as magnitudes hide mismatch, since the sigma of abs(e) is 0.6 of the true sigma.
     - blocks offset, dc_gain_mismatch
     - gain_error_pct and offset_na print signed.
     - dcgain bench, which prints offset_na = -299.5 at tt (whole sign-off run of commit 9cb6c4a)
   * - 4
     - Six node copies and the iout copy refer to the input, and at 0.5% a copy they use most of the
       200 nA offset budget before any amplifier.
     - risks offset
     - Budget of 0.3% a node copy and 0.2% for the iout copy, 1 mV for each amplifier.
     - offset row, 30 samples. The first-cut slices miss this budget (see signoff/pending).
   * - 5
     - An MSB-first search ends on one side of the crossing, so the error is a full step.
     - risks cutoff_trimmed, trim_search
     - The procedure compares the found code with the next one up and keeps the nearer.
     - trim_search row; tests/test_trim.py has a phase curve where the upper neighbour is nearer
   * - 6
     - With 0.5 degrees of lag in each integrator a slow die trims two codes above its best code, and
       a phase taken at the source adds the source's own lag.
     - blocks trim_search
     - Net lag budget of 0.25 degrees per integrator. The phase is taken from the current at the iin pin,
       and the best code is the one whose 27 C cut-off lies nearest 250 kHz.
     - trim bench (trim_search, cutoff_trimmed) and lag bench
   * - 7
     - The 0.5 pF source at X1 lags integrator 1 alone, while one op-amp cell leads all three, and a poly
       nulling resistor over-cancels at high res and cap.
     - risks cutoff_trimmed
     - The nulling resistor is a triode MOS biased from a replica. The planned MIM balance capacitors at
       X2 and X3 were built and then removed, because the trim and the benches take the input at the iin
       pin, where the source's capacitance is outside the filter (doc/failures.rst). On commit 9cb6c4a the
       lag bench at tt puts integrators 1 to 3 within 0.25 degrees of each other at every code.
     - lag bench at tt and at the crossings (doc/crossings.rst)
   * - 8
     - Ripple on X1 reaches a shared VCM and comes out of integrator 3 about 30 dB below the DC gain.
     - risks attenuation, function
     - The OTA2 references have their own VCM2 branch. The first filter showed that this was not enough
       (32.2 dB at 2 MHz in the ac bench at tt on commit 0ff48b1), so VCM and VCM2 are now driven by pmos
       followers (doc/failures.rst).
     - ac bench (attenuation) and tone bench (function_tt, function)
   * - 9
     - 75 mV of ripple at X1 uses most of op-amp 1's linear range and lowers the cut-off in use, which the
       trim tone cannot see.
     - risks the cut-off in use
     - Ripple of at most 2 uA peak at the port, op-amp linear range of at least 150 mV.
     - tone bench prints pass_shift_pct, the 50 kHz gain change that the ripple causes
   * - 10
     - An OTA2 delivers at most its tail, so full scale cannot hold at code 0.
     - minor
     - Superseded by case B below: the full scale is now applied as a row.
     - full_scale row
   * - 11
     - The CPU estimate left out the slices and the mismatch samples.
     - minor
     - Benches keep one ngspice session per run and alter the trim pins in place.
     - CI time, printed by .ci/run for each stage

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - A
     - The 10 uA full scale at 250 kHz needs 7.9 uA from OTA2 of integrator 1. A fast die at code 0 has
       an OTA2 tail of 7.0 uA, and a typical op-amp slews too slowly for the X1 swing, yet no bench
       applied more than 6 uA.
     - blocks the full scale
     - The fullscale bench applies 10 uA peak at 250 kHz at codes 0 and 13 and compares the gain with a
       1 uA tone. The project's own row full_scale allows 2% of gain change at every corner. The
       circuit fix, OTA2 and op-amp tails sized for 10 uA up to the cut-off at code 0 and -20 C, is not
       made yet.
     - full_scale row (signoff/illo.toml). Still open: 3.4% at tt and 12.0% at slow_cold in the whole
       run of commit 9cb6c4a, so the row stands in signoff/pending.
   * - B
     - A bench that trims and measures at the same supply hides the cut-off shift with supply, which a
       part trimmed once at 1.8 V sees in use.
     - blocks cutoff_trimmed
     - The trim bench trims at 27 C and 1.8 V, then measures the cut-off at 1.62 and 1.98 V at each
       temperature and prints the one furthest from 250 kHz. The trimmed cut-off budget gets a supply
       term of 1%: half a step 1.6%, lag 1%, drift 3%, ripple in use 1% and supply 1% add to 7.6%.
     - cutoff_trimmed row (trim bench prints fc_khz_162, fc_khz_198 and fc_khz). At tt the part trims
       to 248.5 kHz at 1.62 V and 252.5 kHz at 1.98 V in the whole sign-off run of commit 9cb6c4a, a
       supply term of 0.8% either way.

Findings on the revised plan
----------------------------

The plan was revised after the first cut and its review found five more cases. The figures named here come
from the whole sign-off run in the README's results table, the crossings in doc/crossings.rst and the
runs named in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - 10 uA at 250 kHz gives 7.9 uA in x1, and an OTA2 delivers at most its tail, so a die trimmed to a
       low code clips when cold.
     - blocks full_scale
     - Every tail is 1.2 times the first cut's at the same slice density. 1.8 times the state does not
       fit in the 500 uA supply at one density (three attempts in doc/failures.rst).
     - fullscale bench at codes 0 and 13 at every corner (slow_cold is -20 C) and at the fast_cold
       crossing. Still open and listed in signoff/pending.
   * - 13
     - Keeping every slice on so that the op-amp load stays constant costs too much supply.
     - blocks supply_current
     - The slices still switch their tails. A pmos follower inside the op-amp's Miller loop drives the
       OTA2 gates, so the load change (2.2 to 2.9 pF) no longer moves the op-amp's phase: 4.70, 4.70 and
       4.69 degrees at codes 0, 13 and 31 in the lag bench at tt on commit bc998a1.
     - supply bench (supply_current) and lag bench over codes 0, 13 and 31
   * - 14
     - A MIM Cc against gate-oxide loads moves the op-amp's phase with the cap corner.
     - risks cutoff_trimmed, trim_search
     - The op-amp's lead now comes from gate-oxide capacitors on the pair sources, and the MIM Cc no
       longer sets a zero.
     - lag bench at the passives crossings (doc/crossings.rst) and int_c_excess_phase on the extracted
       integrator, which stays open
   * - 15
     - Shrinking C_X breaks OTA1's margin, and the mirror area that the offset budget wants slows the
       mirror poles.
     - blocks stability_load or offset
     - Sized in the plan's order. Longer mirrors that met the gain budget left 28 degrees of margin, and
       extra C_X that gave 60 degrees needed a lead that overloaded the op-amp (doc/failures.rst).
     - loop bench (stability_load) and dcgain with 30 samples (offset, dc_gain_mismatch); both open
   * - 16
     - Degeneration by weak-inversion devices cannot carry 0.2 V, and a triode Gm drifts with mobility.
     - risks cutoff_trimmed, full_scale
     - The op-amp's triodes take their gate from a replica diode on their midpoint fed by a PTAT copy, and
       the gate-oxide lead follows the triode, so the trimmed cut-off drifts by at most 1% over
       temperature in the trim bench on commit bc998a1.
     - trim bench at -20, 27 and 85 C (cutoff_trimmed, cutoff_drift)

Review of the changed plan
--------------------------

The circuit changed after the revised plan: the trim DACs moved to the top level, integrators 1 and 3 run
extracted, the slice cascodes went to L 2 with 1.2 times the tail current, and the op-amp got a gate-oxide
source lead and a follower output inside its Miller loop. The changed plan was reviewed against the
specification alone. The reviewer worked the cases below by hand and with short single-threaded ngspice
decks of its own, which are not kept in the project. None of the four is fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - The op-amp's offset alone breaks the offset row. gm1 Vos refers 1:1 from each node, so 2.9 mV
       over gm1 of 40, 80 and 40 uS gives 284 nA. The reviewer's 40-seed run of the op-amp alone read
       3.9 mV, and its gate sensitivities (pair 1.00, load mirror 1.77, triodes 0.39, tails 0.91) put
       the W 6 L 6 load at 4.5 mV of it, amplified by the low Gm.
     - blocks offset
     - Not made. Degenerate the load by about 1/Gm, or raise Gm and Cc together, and grow the load area
       to an op-amp budget of 0.7 mV.
     - offset row (30 samples) and ``benches/cells/opamp_match.sp``; open in signoff/pending
   * - 18
     - The op-amp's degeneration triodes sit at Vgs - Vt of +6 mV (tt) and -7 mV (slow_cold), in weak
       inversion, so they saturate at the 90 mV that each sees at full scale. The first stage's Gm, and
       B with it, falls 16% at 180 mV of v_X at tt, 22% at slow_cold and 12% at fast_hot.
     - blocks full_scale
     - Not made. A poly degeneration (res_high_po, about 284 kOhm, B = 1/(R Cc)) or triodes in strong
       inversion from a replica loop, then the lead set again.
     - full_scale row (fullscale bench); open in signoff/pending
   * - 19
     - The op-amp's own Miller loop, with the follower inside it, has 8.4 to 12.4 degrees of margin alone
       with 2.3 to 3.25 pF of load, and 9.8 to 20.6 degrees in place in integrator 1 (double injection
       at the follower end of Cc, crossover 11 to 31 MHz). The node oi is light, so the loop crosses
       far above the follower's pole.
     - risks stability
     - Not made. Return Cc to oi or through a cascode current buffer, and hold the load constant over
       the codes with gate-only replicas of the switched slices. A stability row for this loop comes
       with that change.
     - opamp_loop row (opamp_loop bench, double injection at the follower end of Cc in integrator 2 in
       place): 10.1 to 21.3 degrees at the three corners in the whole sign-off run of commit bb32f2d; open
       in signoff/pending
   * - 20
     - Extraction adds 0.2 to 0.6 degrees of lag to integrators 1 and 3 only, while the lead was set on
       the schematic. With the plan's sensitivities the worst spread costs 3.9% of trimmed cut-off
       against the 1% lag budget, about 1.8 trim steps at code 13.
     - risks cutoff_trimmed, trim_search; blocks int_c_excess_phase
     - Not made. Give integrator 2 the extracted wiring of int_c and set the lead area on the extracted
       filter.
     - trim bench on the extracted filter (cutoff_trimmed, trim_search) and int_c_excess_phase; the
       latter open in signoff/pending

The reviewer also worked through and found sound: the op-amp's headroom at slow_cold (every device but
the triodes at least 0.2 V above Vdsat), its slew (about 0.74 V/us at -20 C against 0.44 V/us needed),
the supply current (about 460 uA), and the trim range and step. It did not check start-up at the worst
corner, the OTA1 loop with the extracted wiring, DC gain mismatch, the lead over the cap corners, or
the CPU time of the longest run.

Findings on the revised plan
----------------------------

The plan was revised for the folded slice and the op-amp with strong-inversion triodes. Findings 21 to
25 are the plan's own review of that revision. Findings 26 to 32 came from one more reading of the
revised plan against the specification and the cells of the time, worked by hand and with single-device
operating points at the corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - Full scale by tail current alone needs 1.7 to 2.0 times the slice density at the lowest codes of a
       fast die at -20 C, 580 to 650 uA of supply, and the larger Vgs leaves the tail no room at
       slow_cold.
     - blocks full_scale or supply_current
     - The pairs are degenerated (res_high_po_0p35 in each source), and the supply is counted branch by
       branch before the density is chosen.
     - fullscale bench at codes 0 and 13 at the three corners (full_scale), supply bench
       (supply_current), and the fast-cold crossing of ``make crossings``
   * - 22
     - The plan's offset budget of 165 nA cannot be reached with the levers that the other rows allow.
     - blocks offset
     - The bound is worked out first in the offset budget ("Bound for a new slice"), and the offset is
       made as low as the other rows allow, with three attempts in records of their own.
     - offset row (30 samples), the 300-sample run of ``make montecarlo``, the bound table
   * - 23
     - A slower mirror pole for matching needs more C_X for OTA1's 60 degrees, and that lag must be
       cancelled beyond what a lead can track.
     - blocks the lag budget
     - The mirror pole is kept. OTA1's margin comes from nmos pairs in the copy path (folded slice).
     - loop bench (stability_load), lag and int_c benches
   * - 24
     - A perfect load does not bring the op-amp to 0.7 mV: pair, tails and the replica current split by
       weak-inversion triodes give 1.42 mV.
     - risks offset
     - Budget about 1 mV an op-amp, with strong-inversion triodes.
     - ``benches/cells/opamp_match.sp`` (30 seeded samples) and the offset row
   * - 25
     - A poly degeneration drifts 3.2% at 85 C, over the 3% drift line.
     - risks cutoff_trimmed
     - Triodes held in strong inversion by a replica loop, no poly in the degeneration.
     - trim bench at -20, 27 and 85 C (cutoff_trimmed, cutoff_drift)
   * - 26
     - Full scale against the tails: the OTA2 tail of integrator 1 at -20 C and codes 0 and 1 is 7.3 to
       7.5 uA against the 7.9 uA peak state, and OTA1 of integrator 1 reaches 97% of its tail with the
       ripple. No bench applies 10 uA and the 2 uA ripple together.
     - risks full_scale
     - See the full_scale row and signoff/pending for what is open.
     - fullscale bench at codes 0 and 13 at slow_cold, and the fast-cold crossing of ``make crossings``
   * - 27
     - The fold sources (pfet_01v8, gm/Id 4) need 1.49 to 1.59 V of Vsg, so at 1.62 V their gate sits
       only 17 to 82 mV above vss, and at 85 C the fold branch stack wants 1.69 V at rest.
     - risks headroom at slow_cold and slow-hot
     - Fold source sized again for the slow-hot corner (see the slice cell's comments).
     - slow-hot crossing (ss, 1.62 V, 85 C) of ``make crossings`` with dcgain and fullscale, and
       ``benches/cells/slice_swing.sp``
   * - 28
     - The iout copy must hold its ratio with the ADC node anywhere from 0.6 to 1.2 V at 85 C, and no
       bench moved iout off 0.9 V.
     - risks dc_gain
     - The fixture takes the ADC voltage as a parameter, and a project row holds the DC gain at both
       ends of the range.
     - output_compliance row (dcgain bench at an ADC node of 0.6 and 1.2 V, three corners)
   * - 29
     - OTA1's own loop lags 4.9 degrees at its 2.9 MHz crossover on node X, which leaves about 0.3
       degrees of excess phase an integrator after the lead, 1.2% of cut-off.
     - risks cutoff_trimmed
     - The lead is set on the extracted integrator, at every corner and code.
     - int_c_excess_phase (int_c bench, extracted), loop bench, trim bench
   * - 30
     - The plan's offset bound of 330 to 360 nA assumes 6 MHz mirror poles, where OTA1 keeps 24
       degrees. At the poles that OTA1's margin allows the bound is about 490 nA.
     - bound of the offset row
     - The offset budget corrects the bound with its own table.
     - offset row (30 samples) and the bound table of the offset budget
   * - 31
     - Noise without the VCM2 follower's share still sums to about 15.9 nA against a 12 nA budget and
       the 15 nA stretch line.
     - risks noise (stretch)
     - VCM2's follower gates are filtered and its shift sink runs on a mirror of its own.
     - noise bench at the three corners (stretch row)
   * - 32
     - CI printed 2.4 to 5.1 CPU-hours, so a 2-core machine 2.1 times slower than ours would take more
       than its 120 minutes.
     - risks CI
     - Transient records shortened to whole periods after settling, and the model's block runs reused.
     - CPU time printed by CI on a clean clone
   * - 33
     - At 1.62 V and -20 C the OTA2 copy ratios spread 3.53% (3 sigma) against 3%, and no mismatch row
       ran there.
     - blocks dc_gain_mismatch
     - Slice mirrors at 1.6 times the area.
     - dc_gain_mismatch_cold row and ``make montecarlo-cold``

Figures for findings 21 to 32
-----------------------------

The slice with strongly inverted mirrors (commit f04ae33) and the op-amp with faster nondominant poles
(commit e0a5f9b) were merged in commit 03b306f. The figures below come from the runs named, with
integrators 1 and 3 extracted unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 40

   * - #
     - row or bench
     - figure
     - run
   * - 21
     - full_scale, supply_current
     - 0.83% at tt, 20.2% at slow_cold (code 0), open; 479.0 uA at tt
     - ``fullscale`` and ``supply`` at tt on commit e0a5f9b; slow_cold from the whole run of commit 271750a
   * - 22
     - offset
     - 774 nA sigma over 30 samples, open, over the bound of about 550 nA
     - ``signoff sim signoff/illo.toml dcgain --corner tt --samples 30`` on commit 03b306f
   * - 23
     - stability_load
     - 73.3, 71.3 and 71.5 degrees at tt, slow_cold and fast_hot, met
     - ``signoff sim signoff/illo.toml loop --corner tt,slow_cold,fast_hot`` on commit 03b306f
   * - 24
     - op-amp offset in ``benches/cells/opamp_match.sp``
     - 3.67 mV sigma over 30 samples, against the 1 mV budget
     - commit 7b9d251, which differs from 03b306f only in the oi resistor (20 against 22 kOhm)
   * - 25
     - cutoff_trimmed, cutoff_drift
     - 244.0 to 268.3 kHz over the three corners at -20, 27 and 85 C, met; cutoff_drift at most 2.76%
       at 1.8 V, met there, and failing at 1.62 V and 85 C on the slow corner
     - ``signoff sim signoff/illo.toml trim --corner CORNER --at temp=-20,27,85`` on commit 03b306f
   * - 26
     - full_scale at slow_cold
     - 20.2% at code 0, open
     - whole run of commit 271750a
   * - 27
     - headroom at ss, 1.62 V, 85 C
     - the pmos output cascode 129 mV into triode at the top of the X swing, open (not a row)
     - copies of ``benches/cells/slice_swing.sp`` on commit f04ae33
   * - 28
     - output_compliance
     - 0.49971 to 0.49998 at tt, met
     - ``dcgain`` at tt on commit 03b306f
   * - 29
     - int_c_excess_phase
     - -0.45 to +0.44 degrees over the three corners, open
     - ``signoff sim signoff/illo_int_c.toml int_c --corner tt,slow_cold,fast_hot`` on commit e0a5f9b
   * - 30
     - offset bound
     - about 550 nA for the folded slice as built (offset budget, "Folded slice as built")
     - ``python3 doc/offset_bound.py`` and the sensitivities of commit c84c551
   * - 31
     - noise (stretch)
     - 13.6 to 14.5 nA over the three corners, met
     - whole run of commit 271750a
   * - 32
     - CPU time of CI on a clean clone
     - 4.62 CPU-hours and 54.4 minutes on 8 cores, open (over the 3-hour line)
     - ``.ci/run`` on a clean clone of commit 933c7ac (CI cost, "Clean-clone run")
