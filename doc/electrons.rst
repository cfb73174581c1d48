.. written by doc/results.py from the sign-off run named under Results, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain at pd, uV per electron (linearity)
     - 9.68
     - 9.72
     - 9.60
   * - charge of the brightest exposure, thousand electrons (linearity)
     - 52.9
     - 52.9
     - 52.9
   * - readout-chain noise at pd, uV (readout_noise)
     - 153
     - 127
     - 178
   * - readout-chain noise, electrons
     - 15.8
     - 13.1
     - 18.5
   * - feedback-reset noise charge over C_node, uV (reset_noise)
     - 273
     - 233
     - 305
   * - feedback-reset noise, electrons
     - 31.6
     - 27.1
     - 35.0
   * - total noise of a read, sqrt(readout^2 + 2 reset^2), electrons
     - 47.4
     - 40.5
     - 52.9

Source: linearity, readout_noise and reset_noise benches, schematic with the extracted amplifier, `bash .ci/run` on a clean clone of commit 2b1d444 (2026-12-26).
