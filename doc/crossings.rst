Crossings
=========

The three sign-off corners leave out crossings that the specification's ranges allow. ``make crossings``
runs the lag, trim, fullscale, dcgain and ac benches at each of them on the schematic (all three
integrators schematic, benches/schematic.toml), with no mismatch. These figures come from one run of that
target on the circuits of commit b7d3d13 (the cells are unchanged since commit 3c77f7d), split over two
work trees, outside CI. The trim runs at 27 C and 1.8 V and measures the cut-off at the corner's
temperature at both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 14 14 12 12

   * - crossing
     - lag, every integrator and code (degrees)
     - trim: code (best), cut-off at 1.62 / 1.98 V (kHz)
     - fullscale, code 0 / 13 (%)
     - dcgain, gain
     - offset without mismatch (nA)
     - attenuation at 2 MHz (dB)
   * - sf, 27 C, 1.8 V
     - -0.05 to +0.36
     - 13 (13), 249.8 / 256.1
     - 22.9 / 16.7
     - 0.4998
     - -152
     - 43.4
   * - fs, 27 C, 1.8 V
     - -0.46 to -0.01
     - 13 (11), 255.5 / 262.7
     - 22.4 / 15.9
     - 0.4999
     - -199
     - 43.4
   * - ss, 27 C, 1.8 V
     - -0.11 to +0.30
     - 13 (13), 248.7 / 255.4
     - 22.7 / 16.7
     - 0.4999
     - -165
     - 44.3
   * - ff, 27 C, 1.8 V
     - -0.33 to +0.12
     - 12 (11), 249.9 / 256.7
     - 22.7 / 15.9
     - 0.4998
     - -178
     - 42.8
   * - ss, 85 C, 1.62 V
     - -0.36 to -0.09
     - 13 (13), 249.4 / 253.8
     - 19.2 / 14.6
     - 0.4999
     - -182
     - 46.4
   * - ff, 85 C, 1.62 V
     - -0.42 to -0.07
     - 12 (11), 250.1 / 255.6
     - 19.2 / 14.0
     - 0.4999
     - -206
     - 44.1
   * - ss, -20 C, 1.62 V, res and cap low
     - +0.01 to +0.52
     - 8 (8), 248.5 / 258.1
     - 28.7 / 17.6
     - 0.4995
     - -214
     - 40.1
   * - ff, -20 C, 1.62 V, res and cap high
     - -0.26 to +0.16
     - 17 (16), 249.1 / 257.5
     - 26.2 / 23.5
     - 0.4998
     - -129
     - 44.8
   * - ff, -20 C, 1.98 V
     - -0.31 to +0.18
     - 12 (11), 249.0 / 257.5
     - 26.5 / 18.3
     - 0.4998
     - -164
     - 41.9

What fails there
----------------

Full scale fails at every crossing, as at the sign-off corners: 19 to 29% at code 0. The op-amp's
degeneration triodes run in weak inversion and saturate at full scale (design review finding 18), and the
OTA2 tail of integrator 1 at code 0 is close to its peak state.

The net excess phase exceeds 0.25 degrees at most crossings, by up to 0.52 degrees (ss with res and cap
low, integrator 2, code 0). Integrator 2 reads about 0.2 degrees above integrators 1 and 3 at each
crossing, and OTA2 and the X node lag about 0.2 degrees more at code 31 than at code 0. The trim lands
within one code of the best code at every crossing but fs, where it lands two codes high (13 against 11),
which is a miss of the trim_search row there. The trimmed cut-off stays within 248.5 to 262.7 kHz at both
supply ends, inside 230 to 270 kHz.

Everything else holds: the DC gain is 0.4995 to 0.4999, the attenuation at 2 MHz is at least 40.1 dB,
and the systematic offset is -129 to -214 nA. The offset row's limit is a sigma over mismatch, and this
systematic part adds to it.
