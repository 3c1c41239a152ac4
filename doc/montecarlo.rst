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
