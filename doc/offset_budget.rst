Offset and DC gain budget
=========================

The input-referred offset of ILLO is the sum of every error current that reaches an integrator node,
referred 1:1 to the input, plus the error of the iout copy, referred 2:1. The DC gain is set by the
copy ratios of the two terminations and the iout copy, so the gain error comes from the same mirrors.
We predict both from each device's threshold sensitivity and its Pelgrom sigma, and compare the sum with a
Monte Carlo run of the whole filter.

How the figures were made
-------------------------

Sensitivities come from ``benches/cells/slice_sens.sp`` (``cd benches/cells && ngspice -b slice_sens.sp``,
schematic, tt, code 13, on the slice and bias cells of commit 29edbb1, which main carries unchanged).
It adds 1 mV to the threshold of one slice device at a time in the whole filter and prints the change of
offset and gain. An OTA2 position covers the slices that are on at code 13 (32, 8, 4 and 1 units), shifted
together. The sigma of each device is the kit's coefficient over sqrt(WL): 10.89 mV um for
pfet_01v8_lvt, 3.356 for nfet_01v8 and 5.456 for nfet_01v8_lvt. The share of a device is its sensitivity
times its sigma, and shares add as squares.

The op-amps are not in the sensitivity bench. Their share is gm1 times the op-amp's input offset sigma,
2.89 mV from ``benches/cells/opamp_match.sp`` (30 seeded samples, commit bc998a1), with gm1 of 43.6 uS at
integrators 1 and 3 and twice that at integrator 2.

Slice devices
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 12 12 10 12 10

   * - group
     - devices
     - offset (nA/mV)
     - gain (%/mV)
     - sigma (mV)
     - offset share (nA)
     - gain share (%)
   * - OTA1, pmos mirrors (each of 4)
     - pa_diode, pa_outp, pb_diode, pb_feed
     - 52.5
     - 0.002
     - 1.77
     - 93
     - 0.003
   * - OTA1, nmos mirror b
     - nb_diode, nb_outp
     - 107
     - 0.004
     - 0.45
     - 48
     - 0.002
   * - OTA1, input pair
     - inp_0, inn_0 and inp_1, inn_1
     - 29.6 and 14.8
     - 0
     - 0.34
     - 10 and 5
     - 0
   * - OTA2 of integrators 1 and 2, pmos (each)
     - pa_outp, pa_feed, pb_outn1, pb_feed
     - 49.5
     - 0.108
     - 1.77
     - 88
     - 0.19
   * - OTA2 of integrators 1 and 2, nmos (each)
     - na_diode, na_outn1, nb_diode, nb_outp
     - 103
     - 0.33
     - 0.45
     - 46
     - 0.145
   * - OTA2 of integrator 3, iout copy, pmos
     - pa_outp, pa_feed, pb_feed
     - 99
     - 0.22
     - 1.77
     - 175
     - 0.39
   * - OTA2 of integrator 3, pmos
     - pb_outn1, pb_outn2
     - 49.5
     - 0.106
     - 1.77
     - 88
     - 0.187
   * - OTA2 of integrator 3, nmos
     - na_diode, nb_diode, nb_outp
     - 206
     - 0.65
     - 0.45
     - 92
     - 0.29
   * - OTA2 of integrator 3, nmos
     - na_outn1, na_outn2
     - 102
     - 0.33
     - 0.45
     - 45
     - 0.147

The OTA1 devices on the dump side, the OTA2 input pairs and the OTA2 pmos diodes read exactly zero, because
their error cancels inside the slice or lands on the dump node.

Sum
---

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - offset sigma (nA)
     - gain error, 3 sigma (%)
     - budget
   * - slice devices (table above)
     - 611
     - 3.38
     - copies 59 nA
   * - op-amps, 2.89 mV each (126, 252 and 126 nA)
     - 309
     - about 0
     - amplifiers 98 nA
   * - predicted total
     - 685
     - 3.38
     - 200 nA and 3%
   * - Monte Carlo, 30 samples, tt (whole sign-off run of commit b7d3d13, integrators 1 and 3 extracted)
     - 826
     - 3.22
     -
   * - Monte Carlo, 300 samples, tt (``make montecarlo``, schematic, doc/montecarlo.rst)
     - 755
     - 3.43
     -

The pmos mirror devices dominate. Each carries about 90 nA of the offset, so meeting 200 nA needs their
error current about 3.3 times lower. For a fixed mirror pole the error current of a mirror device goes as
A_vt sqrt(gm), so area alone slows the pole as fast as it improves the match, and the OTA1 margin is
already short (doc/failures.rst, "Mismatch and the OTA1 margin cannot both be bought with area"). The
slice needs fewer pmos pairs a copy, or degenerated mirrors. The op-amp's share is three times its budget,
because a smaller load mirror lags less and matches worse.

Bound for a new slice
---------------------

Before the slice was sized again we worked out how low each candidate topology can take the offset. The
error current of one mirror device at a fixed mirror pole is

.. math::

   \sigma_I = A_{VT} \sqrt{2 \pi (g_m/I_D) N C_g f_p I}

with N gates on its node, C_g of 5.6 fF/um2, the pole f_p and the rest current I (6.06 uA in a 45-unit
slice). A copy adds its pairs as squares, the ten node copies and the iout copy at twice the weight count
3.74 times one copy, and the three op-amps at 1 mV each over gm1 of 40, 80 and 40 uS add 98 nA. The gain
error scales today's predicted 3.38% (3 sigma) by the copy sigma. Supply counts every branch of every
slice at mid-code (180 OTA1 units and 144 OTA2 units at 0.2692 uA of tail each, with 189 uA for the rest
of the filter as now). The OTA1 margin starts from today's 46.5 degrees in place and moves with the mirror
lag at the 2.9 MHz crossover of OTA1's loop, where the two signal paths each carry half the gm. The
arithmetic is in ``doc/offset_bound.py`` (``python3 doc/offset_bound.py``).

The candidates are:

- A, today's slice, as built: two pfet_01v8_lvt pairs (gm/Id 10.3, four gates) and one nfet_01v8 pair
  (gm/Id 17.6, three gates) a copy, with poles of 11.7 and 18.6 MHz at C_g.
- D, today's topology with every lever at its limit: pmos gm/Id 7, nmos gm/Id 5, the same poles. The pmos
  node b keeps four gates, because it feeds two outputs and the nmos diode.
- B, a folded slice: the nmos pair drains into long, strongly inverted pfet_01v8 fold sources (gm/Id 4,
  W 30 L 20 at 45 units) that carry DC only, and pmos cascodes take the signal down into nmos mirrors. A
  copy passes two nfet_01v8 pairs (gm/Id 5, four gates with dummies) and one pfet_01v8_lvt pair (gm/Id 7,
  three gates). The fold sources add 16 nA a copy.
- C, a pmos input pair that drains straight into nmos mirrors, with the same pairs a copy as B and no
  fold sources.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 28

   * - candidate
     - copy sigma (nA)
     - offset with op-amps (nA)
     - gain error, 3 sigma (%)
     - supply (uA)
     - OTA1 margin (deg)
     - headroom at slow_cold (1.62 V, -20 C)
   * - A today
     - 231
     - 871
     - 3.38
     - 494
     - 46.5
     - met: pmos copy 0.15 V Vdsat
   * - D today, levers at limit
     - 186
     - 702
     - 2.71
     - 494
     - 46.5
     - just met: the iout copy at 1.2 V leaves 0.42 V, pmos 0.21 V Vdsat and a wide cascode at 0.1 V
   * - B folded
     - 128
     - 487
     - 1.86
     - 509 (456 at today's first-cut density)
     - 47.0
     - met: fold node at most 1.18 V, nmos copies down to X at 0.52 V, iout copy as D
   * - B folded with the plan's 6 MHz poles
     - 88
     - 345
     - 1.29
     - 509
     - 24.1
     - as B
   * - C pmos input
     - 127
     - 483
     - 1.85
     - 422
     - 49.0
     - missed: the pair's source needs 1.71 V plus the tail, above 1.62 V, unless VCM drops below the nmos
       copies' range

The plan's bound of 330 to 360 nA holds only with every mirror pole at 6 MHz, and the OTA1 loop cannot
take that: the slower poles add about 22 degrees of lag at the crossover, so the margin would fall to
about 24 degrees. With the poles kept where they are today the folded slice reaches about 480 nA from
the slices and 487 nA with the op-amps, and the 3-sigma gain error about 1.9%. We therefore correct the
bound to about 490 nA, 2.4 times the limit. Faster poles, which the 60-degree margin asks for, only raise
it, so the 60 degrees must come from the input pair and C_X (the pair of today, L 28 as two L 14, has its
own lag of about 25 degrees at the crossover).

We chose B. It is the only candidate that lowers the offset by the factor that the device types give
(each copy trades one pfet_01v8_lvt pair for an nfet_01v8 pair) and still fits 1.62 V. C gives the same
figure with less supply but does not fit the supply, and D keeps two pfet_01v8_lvt pairs a copy and stays
near 700 nA. B costs about 15 uA more than today at the same density, because the fold sources carry the
whole tail on each side, so the supply is counted again once the density is chosen.

Folded slice as built
---------------------

The folded slice was built twice, first with pfet_01v8_lvt and then with pfet_01v8 mirror devices under
lvt cascodes (Offset attempt 2 and Offset attempt 3). The threshold sensitivities in place
(``cd benches/cells && ngspice -b slice_sens.sp``, schematic, tt, code 13, commit c84c551) show that the
mirrors do not run where candidate B put them. A 45-unit nmos mirror device moves the offset by 99 to
104 nA a mV at 4.98 uA of rest current, and its operating point gives gm/Id of 19.9. A pmos mirror device
runs at 12.9. The minimum width a unit and L 2 leave the nmos mirrors in weak inversion.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - slice
     - copy sigma, bound (nA)
     - offset, bound (nA)
     - offset, 30 samples (nA)
     - gain error, 3 sigma, measured (%)
     - run
   * - B as built, pfet_01v8_lvt mirrors
     - 193
     - 730
     - 701
     - 4.32
     - commit 9569d1d, dcgain at tt, 30 samples
   * - B as built, pfet_01v8 mirrors
     - 145
     - 553
     - 640
     - 4.42
     - commit c84c551, dcgain at tt, 30 samples
   * - B, strongly inverted mirrors at 2.3 times the area of commit 69bed6a
     -
     -
     - 606
     - 2.38
     - commit f04ae33, dcgain at tt, 30 samples
   * - B, mirrors at 1.6 times that area, pmos 9% wider in W/L
     -
     -
     - 567
     - 1.81
     - commit b532691, whole sign-off run, 30 samples at tt

The bound rows use these gm/Id (the same for both pmos devices) and today's poles (``python3
doc/offset_bound.py``). The sensitivities alone give 497 nA and 4.19% from the slices, and the nmos and
pmos devices share both about evenly (56 and 64 nA a device in an OTA1). The gain error does not follow
the copy sigma as the bound table assumed: the folded copies that set the DC gain pass half their signal
through two mirror pairs and half through one, and the sensitivities give 4.19% where the scaled figure
is 2.1%. We therefore correct the bound for the folded slice at the minimum width a unit to about 550 nA
and 4.2%. Reaching the 490 nA of candidate B needs the nmos mirrors near gm/Id 5, which the unit sizing
cannot give without a longer device, and a longer device slows the mirror poles that OTA1's margin (64.9
to 66.2 degrees now) depends on.

With the mirror devices narrow and long (nmos gm/Id 9.9, pmos 7.1, Offset attempt 4) the gain error falls
within 3%, and the offset to about 600 nA. At 1.6 times that area (nmos W 0.098 L 3.92, pmos W 0.16 L
3.16 a unit, gm/Id 9.9 and 7.5) the gain error stays within 3% at 1.62 V and -20 C too, and the offset
falls to 567 nA, near the bound. The area they may have is set by OTA1's margin and by the lag of the
larger X capacitor, which the op-amp's lead must cancel.
