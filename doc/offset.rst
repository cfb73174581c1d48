.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - offset at zero column step, mV (gain)
     - -1.84
     - -1.49
     - -1.95
   * - mean minus and plus three sigma over ten mismatch samples, mV
     - -4.72 to 2.16
     - 
     - 

Source: gain bench, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit 2b1d444 (2026-12-26).
