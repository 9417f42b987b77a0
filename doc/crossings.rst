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

Figures from ``signoff run benches/crossings.toml`` on the circuits of commit
458924f (the run was made on its work tree, which differed only in a schematic
comment), 2026-12-24, after the current budget. It ended SIGNOFF FAIL on one
row: the quad's common source at ss_lowrc_cold reads 0.480 V against the
crossings' design target of 0.5 V, above the project's own 0.45 V. That item is
on the pending list. The LO swing is read twice, in the chain and on the LO
buffer alone into the mixer with 20 uA from the bench. The loop figures are the
worst of the block's bias current and 20 % either side (note Bias loops).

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
     - 25.91
     - 23.94
     - 25.19
     - 23.16
     - 23.98
     - 22.17
   * - quad common source (V)
     - >= 0.5
     - 0.832
     - 0.709
     - 0.480
     - 0.545
     - 0.665
     - 0.745
   * - LO swing in the chain (V)
     - >= 0.4
     - 0.573
     - 0.474
     - 0.624
     - 0.588
     - 0.456
     - 0.413
   * - LO swing, LO buffer alone (V)
     - >= 0.4
     - 0.589
     - 0.457
     - 0.624
     - 0.566
     - 0.476
     - 0.419
   * - IF clamp (dB)
     - >= 30
     - 46.29
     - 42.60
     - 38.85
     - 39.47
     - 45.90
     - 44.60
   * - S11 (dB)
     - <= -9
     - -13.61
     - -15.57
     - -15.36
     - -15.49
     - -12.01
     - -12.47
   * - noise figure, estimate (dB)
     - <= 10
     - 6.89
     - 6.16
     - 6.16
     - 6.68
     - 7.56
     - 8.05
   * - supply rejection, worst of 8 (dB)
     - <= -40
     - -50.21
     - -47.35
     - -45.05
     - -43.48
     - -48.05
     - -48.49
   * - IF bandwidth (MHz)
     - >= 20
     - 57.8
     - 77.5
     - 80.9
     - 77.4
     - 57.7
     - 55.3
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
     - 0.621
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

The thinnest margins are the quad's common source at ss_lowrc_cold (0.480 V,
pending against the 0.5 V target), the LO swing at ff_highrc_hot (0.413 V in
the chain), the LNA's mu at ss_lowrc_cold (1.048) and the supply rejection with
low-corner poly at 80 C (-43.5 dB).

The current budget put both LO buffer figures under stress. The tail of the LO
buffer and of the mixer both follow VGS/R, so low-corner poly raises the mixer's
current (1.28 mA at ss_lowrc_cold on the schematic) and the quad's VGS, while
high-corner poly lowers the LO buffer's (1.04 mA at ff_highrc_hot) and its load
pole. With the 40 um quad the crossings run on commit 8f07791 read 0.384 V of
LO swing in the chain at ff_highrc_hot (0.391 V alone) and 0.498 V of common
source at ss_lowrc_cold. The quad went to 30 um, which holds the LO swing and
costs 18 mV of common source. Before the current budget (commit e27ae54) every
row was met, with 0.443 V of LO swing at ff_highrc_hot and 0.509 V of common
source at ss_lowrc_cold.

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
