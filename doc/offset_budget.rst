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
