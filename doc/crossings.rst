Crossings
=========

The locked corners pair slow transistors with high-corner poly and MIM at
1.62 V, and fast transistors with low-corner passives at 1.98 V. The
specification's ranges allow other combinations, and we ran each block's
shortest bench once at six of them through ``benches/crossings.toml``
(``make crossings``), which CI does not run. The LNA, balun and mixer were
simulated from their extracted layouts, and the reference, LO buffer and
control buffers from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Poly and MIM
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 80 C
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 80 C
     - low
   * - ff_highrc_cold
     - ff
     - 1.62 V
     - -40 C
     - high
   * - ff_highrc_hot
     - ff
     - 1.62 V
     - 80 C
     - high

The fast corners with high-corner passives are run at 1.62 V, where their
larger I*R drops leave the least headroom.

Results
-------

Figures from ``signoff run benches/crossings.toml`` on commit cc87827,
2026-12-23. Every row is met. The quad's common-source row
is held to the design target of 0.5 V, above the project's own 0.45 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_lowrc_cold
     - ss_lowrc_hot
     - ff_highrc_cold
     - ff_highrc_hot
   * - gain (dB)
     - >= 18
     - 26.68
     - 23.74
     - 25.90
     - 23.66
     - 24.48
     - 21.93
   * - quad common source (V)
     - >= 0.5
     - 0.848
     - 0.694
     - 0.513
     - 0.596
     - 0.648
     - 0.722
   * - S11 (dB)
     - <= -9
     - -13.64
     - -15.57
     - -15.35
     - -15.49
     - -12.03
     - -12.49
   * - noise figure, estimate (dB)
     - <= 10
     - 6.75
     - 6.02
     - 6.04
     - 6.56
     - 7.35
     - 7.86
   * - supply rejection, worst of 8 (dB)
     - <= -40
     - -44.10
     - -45.89
     - -43.15
     - -43.01
     - -43.18
     - -43.66
   * - IF bandwidth (MHz)
     - >= 20
     - 62.7
     - 87.9
     - 91.8
     - 88.2
     - 62.3
     - 60.2
   * - reference start-up (uA)
     - >= 5
     - 13.24
     - 29.72
     - 20.13
     - 32.46
     - 11.67
     - 17.34
   * - LNA stability mu
     - >= 1
     - 1.086
     - 1.064
     - 1.048
     - 1.052
     - 1.099
     - 1.103

The first crossing run, on the schematic before the quad was widened, missed
the quad's common-source target at ss_lowrc_cold (0.489 V): low-corner poly
raises the mixer's VGS/R tail current and so the quad's VGS. The quad went from
40 to 60 um per device (see the design notes). No crossing needs a row of its
own in the sign-off. The thinnest margins here are the LNA's mu at ss_lowrc_cold
(1.048) and the supply rejection with low-corner poly (-43.0 dB).

Not run at the crossings: the wake and two-tone benches, whose run time is
several minutes a corner, and mismatch beyond the eight supply-rejection
samples.
