.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - otter_bias: mirrors, PTAT, replicas, vtaper and rdref buffers, uW
     - 149
     - 131
     - 168
   * - pixel follower and column source, 5 uA, uW
     - 18
     - 16.1
     - 20
   * - otter_rst_ota with its input shifters, uW
     - 12.6
     - 9.13
     - 16.7
   * - otter_dsamp, uW
     - 67
     - 59.6
     - 74.6
   * - otter_hold, two followers, uW
     - 41.4
     - 37.2
     - 45.7
   * - otter_lvlshift, each of four, at rest, uW
     - 2.18e-06
     - 3.94e-08
     - 0.00028
   * - static sum, uW
     - 288
     - 253
     - 325
   * - average over a 5 us row, both supplies, uW (frame)
     - 288.8
     - 253.5
     - 327.2

Source: power bench at each block's operating point, and frame bench, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26).
