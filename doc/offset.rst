.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - high range at zero column step, column driven by a step source through 10 kOhm, mV (gain)
     - -1.84
     - -1.49
     - -1.95
   * - mean minus and plus three sigma of the same over ten mismatch samples, mV
     - -4.72 to 2.16
     - 
     - 
   * - dark read of the column with its pixel, high range, mV (frame)
     - 1.68
     - 1.17
     - 1.92
   * - dark read of the column with its pixel, low range, mV (frame)
     - 0.08
     - 0.04
     - 0.11

Source: gain and frame benches, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26).
