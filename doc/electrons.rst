.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain at pd, uV per electron (linearity)
     - 11.38
     - 11.24
     - 11.53
   * - charge of the brightest exposure, thousand electrons (linearity)
     - 43.9
     - 43.9
     - 43.9
   * - readout-chain noise at pd, uV (readout_noise)
     - 153
     - 127
     - 178
   * - readout-chain noise, electrons
     - 13.5
     - 11.3
     - 15.4
   * - feedback-reset noise charge over C_node, uV (reset_noise)
     - 273
     - 233
     - 305
   * - feedback-reset noise, electrons
     - 31.6
     - 27.1
     - 35.0
   * - total noise of a read, sqrt(readout^2 + 2 reset^2), electrons
     - 46.6
     - 39.9
     - 51.9

Source: linearity, readout_noise and reset_noise benches, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit b0a0209 (2026-12-26).
