Crossings
=========

The locked corners pair slow transistors with high-corner poly and MIM at
1.62 V, and fast transistors with low-corner passives at 1.98 V. The
specification's ranges allow other combinations, and each block's shortest
bench was run once at six of them through ``benches/crossings.toml``
(``make crossings``), which CI does not run. All five leaves were simulated
from their extracted layouts, and the control buffers from the kit's own
layouts.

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

Figures from ``signoff run benches/crossings.toml`` on commit e27ae54,
2026-12-23, which ended SIGNOFF PASS. Every row is met. The quad's
common-source row is held to the design target of 0.5 V, above the project's
own 0.45 V. The LO swing is read twice, in the chain and on the LO buffer alone
into the mixer with 20 uA from the bench. The loop figures are the worst of the
block's bias current and 20 % either side (note Bias loops).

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
     - 26.09
     - 23.65
     - 25.29
     - 23.09
     - 24.12
     - 22.00
   * - quad common source (V)
     - >= 0.5
     - 0.859
     - 0.753
     - 0.509
     - 0.596
     - 0.705
     - 0.789
   * - LO swing in the chain (V)
     - >= 0.4
     - 0.645
     - 0.473
     - 0.641
     - 0.567
     - 0.512
     - 0.443
   * - LO swing, LO buffer alone (V)
     - >= 0.4
     - 0.660
     - 0.461
     - 0.641
     - 0.557
     - 0.529
     - 0.449
   * - IF clamp (dB)
     - >= 30
     - 44.18
     - 41.01
     - 34.63
     - 37.55
     - 43.48
     - 42.94
   * - S11 (dB)
     - <= -9
     - -13.61
     - -15.57
     - -15.35
     - -15.49
     - -12.01
     - -12.47
   * - noise figure, estimate (dB)
     - <= 10
     - 6.80
     - 6.10
     - 6.07
     - 6.61
     - 7.44
     - 7.98
   * - supply rejection, worst of 8 (dB)
     - <= -40
     - -45.77
     - -45.84
     - -44.44
     - -43.44
     - -44.58
     - -45.32
   * - IF bandwidth (MHz)
     - >= 20
     - 60.8
     - 81.5
     - 85.2
     - 81.4
     - 60.7
     - 58.1
   * - reference start-up (uA)
     - >= 5
     - 13.15
     - 29.44
     - 19.94
     - 32.16
     - 11.60
     - 17.23
   * - LNA stability mu
     - >= 1
     - 1.086
     - 1.064
     - 1.048
     - 1.052
     - 1.099
     - 1.103
   * - mixer loop peaking (dB)
     - <= 2.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - LO buffer loop peaking (dB)
     - <= 2.3
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - reference loop gain T
     - <= 0.8
     - 0.622
     - 0.664
     - 0.644
     - 0.663
     - 0.612
     - 0.648
   * - reference loop peaking (dB)
     - <= 0.1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The thinnest margins are the LO swing at ff_highrc_hot (0.443 V in the chain),
where the fast pair and high-corner loads at 80 C give the least swing, the
quad's common source at ss_lowrc_cold (0.509 V), the LNA's mu at ss_lowrc_cold
(1.048) and the supply rejection with low-corner poly at 80 C (-43.4 dB). No
crossing needs a row of its own in the sign-off.

The first crossing run, on the schematic before the quad was widened, missed
the quad's common-source target at ss_lowrc_cold (0.489 V): low-corner poly
raises the mixer's VGS/R tail current and so the quad's VGS. The quad went from
40 to 60 um per device (see the design notes). On commit cc87827, before the
reference and the LO buffer were drawn and the LO buffer was resized, the same
run gave 21.93 dB of gain at ff_highrc_hot and -43.0 dB of supply rejection at
ss_lowrc_hot.

Not run at the crossings: the wake and two-tone benches, whose run time is
several minutes a corner, the model bench, and mismatch beyond the eight
supply-rejection samples.
