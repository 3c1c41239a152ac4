Monte Carlo, 300 samples
========================

``make montecarlo`` runs the dcgain bench over 300 seeded mismatch samples at tt on the schematic (all
three integrators schematic, benches/schematic.toml), outside CI. One run of it on the circuits of commit
b7d3d13 (cells unchanged since commit 3c77f7d) gave:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - 300 samples
     - limit
     - spread of the samples
   * - offset, sigma
     - 755 nA
     - 200 nA
     - -2683 to +1744 nA
   * - DC gain error, 3 sigma
     - 3.43%
     - 3%
     - -4.25 to +2.70% (sigma 1.13%)
   * - DC gain, sigma
     - 0.00565
     -
     - 0.4787 to 0.5135

Both rows miss, as they do over the 30 samples of the whole sign-off run (826 nA and 3.22% with
integrators 1 and 3 extracted). The budget in doc/offset_budget.rst predicts 685 nA and 3.38% from the
slices and an op-amp offset of 2.9 mV. The review's own run of the op-amp alone read 3.9 mV, which puts
the prediction near 740 nA, close to the 755 nA measured here.

At 1.62 V and -20 C
-------------------

``make montecarlo-cold`` runs the same 300 seeded samples at tt, 1.62 V and -20 C, where the PTAT tails
are lowest. Before the slice's mirrors were enlarged (commit e7e4106, the circuits of commit 933c7ac) it
read as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - 300 samples
     - limit
     - spread of the samples
   * - DC gain error, 3 sigma
     - 3.28% (299 samples)
     - 3%
     - -2.50 to +3.53% (sigma 1.09%)
   * - offset, sigma
     - not measured
     - 200 nA
     -

signoff printed no statistic, because sample 68 failed: at 0 uA its operating point fell through gmin
and source stepping to a transient operating point with X1 0.33 V off VCM, which the bench rejects. The
3-sigma figure above is taken from the run logs of the other 299 samples. In 23 of them the operating
point at 0 uA also fell back to the transient one, whose state did not settle, and read offsets of 3.9
to 16.3 uA while X1 stayed within the bench's 0.3 V window. Their DC gain comes from the operating
points at -5 and +5 uA, which converged, but their offsets are false, so no offset sigma is given. The
276 samples without a fallback read 667 nA.

With the slice mirrors at 1.6 times the area and the dcgain bench's settled transient operating point
(commit 77ff546), every one of the 300 samples ran, 24 of them through the transient fallback:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - 300 samples
     - limit
     - spread of the samples
   * - DC gain error, 3 sigma
     - 2.63%
     - 3%
     - -2.10 to +2.84% (sigma 0.88%)
   * - offset, sigma
     - 600 nA
     - 200 nA
     - -1730 to +1701 nA

The target exits with an error, because the offset row misses. On commit b532691, before the bench's
change, the same target read 2.65% over the 296 samples that ran (samples 2, 68, 180 and 191 failed their
operating point), and 20 samples took offsets of several uA from the unsettled fallback.
