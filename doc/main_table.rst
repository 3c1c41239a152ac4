.. Typed by hand from the results of the sign-off run of commit 933c7ac, which the README quotes.
.. make datasheet replaces this file with doc/plots/table.py's table of a whole run.

.. list-table:: ILLO at tt, slow_cold and fast_hot, sign-off run of signoff/illo.toml inside .ci/run on a clean clone of commit 933c7ac
   :header-rows: 1
   :widths: 26 16 16 20 22

   * - row
     - limit
     - tt
     - worst corner
     - status
   * - cutoff_trimmed
     - 230 to 270 kHz
     - 244.3 to 259.1 kHz
     - 268.3 kHz (slow_cold, 85 C)
     - met
   * - trim_step
     - at most 4%
     - 3.34%
     - 3.48% (fast_hot)
     - met
   * - trim_spare_low, trim_spare_high
     - at least 1 code
     - 13, 18
     - 7 (fast_hot), 12 (slow_cold)
     - met
   * - trim_search
     - at most 1 code
     - 0
     - 1 (slow_cold)
     - met
   * - dc_gain
     - 0.485 to 0.515
     - 0.4999
     - 0.4998 (fast_hot)
     - met
   * - dc_gain_mismatch
     - at most 3% (3 sigma)
     - 2.88%
     -
     - met
   * - offset
     - at most 200 nA (sigma)
     - 774 nA
     -
     - missed
   * - thd at 5 uA, 50 kHz
     - at most 2%
     - 0.24%
     - 0.56% (slow_cold)
     - met
   * - attenuation at 2 MHz
     - at least 35 dB
     - 41.8 dB
     - 37.3 dB (fast_hot)
     - met
   * - supply_current
     - at most 500 uA
     - 479 uA
     -
     - met
   * - function_tt, function (ripple suppression)
     - at least 35 dB
     - 42.0 dB
     - 37.4 dB (fast_hot)
     - met
   * - stability_load
     - at least 60 degrees
     - 73.3
     - 71.3 (slow_cold)
     - met
   * - stability_filter (step overshoot)
     - at most 15%
     - 7.7%
     - 7.9% (slow_cold)
     - met
   * - startup
     - at most 100 us
     - 38.0 us
     - 47.0 us (slow_cold)
     - met
   * - model_agreement
     - at most 3%
     - 0.63%
     - 1.31% (slow_cold)
     - met
   * - noise (stretch, an estimate)
     - at most 15 nA
     - 14.3 nA
     - 14.7 nA (fast_hot)
     - met
   * - cutoff_drift (stretch)
     - at most 4%
     - 2.76%
     - 2.76% (tt, -20 C)
     - met at 1.8 V, where the trim bench reads it; fails at 1.62 V and 85 C on the slow corner
   * - full_scale (project row)
     - at most 2%
     - 0.83%
     - 22.5% (slow_cold, code 0)
     - missed
   * - opamp_loop (project row)
     - at least 45 degrees
     - 95.4 to 97.5
     - 93.0 (slow_cold, code 31)
     - met
   * - output_compliance (project row)
     - 0.485 to 0.515
     - 0.4997 to 0.5000
     - 0.4994 (fast_hot, 0.6 V)
     - met
   * - systematic_offset (project row)
     - -50 to 50 nA
     - -75.4 nA
     - -114.5 nA (slow_cold)
     - missed
