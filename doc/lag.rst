.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - G_sf I_ph / (g_end (1 + A)) at 9.3 pA, mV at the output
     - 0.348
     - 0.418
     - 0.310
   * - first dark read after the lit row, mV (row image_lag)
     - 0.299
     - 0.394
     - 0.272
   * - second dark read after the lit row, mV
     - 0.006
     - 0.007
     - 0.009

Source: image_lag and reset_loop benches, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26).
