.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - out_ref, high range, V
     - 2.253
     - 2.373
     - 2.135
   * - out_sig, dark read, high range, V
     - 2.251
     - 2.372
     - 2.133
   * - out_sig at full scale, high range, V
     - 1.251
     - 1.372
     - 1.133
   * - out_ref, low range, V
     - 2.296
     - 2.416
     - 2.177
   * - out_sig, dark read, low range, V
     - 2.296
     - 2.416
     - 2.177
   * - out_sig at full scale, low range, V
     - 1.796
     - 1.916
     - 1.677

Source: frame bench, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26).
