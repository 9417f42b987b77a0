Bias loops
==========

Three feedback loops set kotrx's bias currents. The reference is a beta
multiplier, whose loop is positive. The mixer's tail and the LO buffer's tail
are each a VGS/R current from a replica loop, which is negative feedback around
two poles. Each loop lies inside a drawn leaf, whose extracted netlist can be
probed but not cut open, so every loop is judged closed, on the extracted
leaves, with ngspice's default trapezoidal integration. A gear run once hid the
mixer loop's ringing.

The loops
---------

- **Reference.** M1 is the diode, M2 to M5 the four-unit K = 4 device over the
  source resistor R1, and the PMOS mirror M6 and M7 closes the loop. A change
  of current in the diode returns through the loop with a gain T below one, so
  there is no crossover and no phase margin to read. The loop needs no
  compensation while T stays below one at every frequency, and the start-up
  row covers its other operating point at zero current.
- **Mixer tail.** ib is copied one to one into the replica MR. The amplifier MI
  senses the replica's drain rep_d and drives ref_p, whose mirror MPR sets the
  replica's gate through RB, so the loop forces VGS(MR)/RB into the tail
  mirror. The dominant pole is rep_d with CR (two 30 um MIMs, 3.6 pF), and MI
  is 4/2 um to keep the loop gain, and so the crossover, low. Opened at the
  replica's gate on the schematic (``scripts/open_loop``), this loop crosses
  over at 28 to 53 MHz with 71 to 78 degrees at the four corners.
- **LO buffer tail.** The same loop with a low-VT replica at the quad's own
  current density. Its dominant pole is 5.4 pF on rep_d (two 30 um MIMs and two
  of 30 x 15 um): with 3.6 pF the extracted tail peaked 0.8 dB at 120 % of its
  bias current at ff_hot. Opened on the schematic it crosses over at 22 to
  39 MHz with 75 to 80 degrees.

The design runs behind these sizes are in the design notes (Reference and LO
buffer drawn).

How they are judged
-------------------

``benches/loops.sp`` holds the extracted reference, mixer and LO buffer with
the mixer's balun source and IF load, and the LO static at equal levels. Every
figure is taken at the block's bias current and at 20 % above and below it, and
each row holds the worst of the three.

- **VGS/R loops.** An AC current into the block's ib pin, and the tail
  current read across its load (the mixer's degeneration, the LO buffer's
  shared load). The peaking is the largest response over 1 kHz to 10 GHz above
  the response at 1 kHz. The row is at most 2.3 dB (about 45 degrees), and the
  design target 0.3 dB (about 60 degrees) is a stretch row. A 0.4 uA step on ib
  under trapezoidal integration gives the overshoot, which is printed.
- **Reference.** A small current i into the diode node nbias returns through
  the output mirrors, so the diode carries G = 1 + i_out / i and the DC loop
  gain is T = 1 - 1/G, held to at most 0.8. Its response to that current must
  not rise above its DC value by more than 0.1 dB. The reference is moved to
  80 % and 120 % of its current by a current into R1 in proportion to its
  output, which scales R1 as a longer or shorter resistor would and leaves the
  diode and its mirror carrying equal currents.

Results at the locked corners
-----------------------------

``signoff sim signoff/kotrx.toml`` of every bench on commit e27ae54,
2026-12-23, extracted leaves. Currents are the reference's output at its own
bias (each block receives one such copy). T and the overshoots are given at
80, 100 and 120 % of the bias current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - Reference T
     - Mixer overshoot (%)
     - LO buffer overshoot (%)
   * - tt
     - 19.98
     - 0.629, 0.643, 0.654
     - 0.005, 0.006, 0.008
     - 0.09, 1.38, 3.09
   * - ss_cold
     - 12.15
     - 0.595, 0.610, 0.622
     - 0.011, 0.009, 0.011
     - 0, 0.18, 1.00
   * - ss_hot
     - 18.44
     - 0.634, 0.648, 0.658
     - 0.038, 0.037, 0.032
     - 0, 0, 0.14
   * - ff_hot
     - 31.69
     - 0.662, 0.675, 0.683
     - 0, 0, 0
     - 1.64, 3.76, 5.75

No loop peaks. At every corner and at every bias level the largest response of
each loop is its low-frequency one, so the three peaking rows read 0 dB, and
the reference's T is at most 0.683 (ff_hot, 120 %), inside the 0.8 target. The
largest overshoot is the LO buffer's 5.75 % at ff_hot with 120 % of its bias
current. For a two-pole loop that is a damping of 0.67, about 64 degrees of
phase margin.

The same bench on the schematics (``--schematic``, same commit) gives T of at
most 0.685 (ff_hot), no peaking anywhere, a mixer overshoot of at most 0.02 %
and an LO buffer overshoot of at most 0.10 %. The extracted LO buffer rings
more than its schematic, which is the reason its capacitor is 5.4 pF.

After the current budget (note Current budget) the loops were judged again in
CI's sign-off run on commit 5f20946, extracted leaves. No loop peaks, and T is
at most 0.683 (ff_hot, 120 %). The mixer's overshoot is at most 0.039 %
(ss_hot). The LO buffer's printed overshoot is largest at 80 % of its bias
current: 0.20, 0.35, 1.21 and 0.04 % at tt, ss_cold, ss_hot and ff_hot. Its
tail now settles more slowly and rises through the bench's after-window, and
a 500 ns copy of the bench that reads 150 to 200 ns after the step gives 0 at
every corner (note Run time), so these figures are settling rather than
ringing. At ff_hot, where the old 2.6 mA tail read 5.75 %, the new one reads
0.04 %.

Results at the crossings
------------------------

``signoff run benches/crossings.toml`` on commit e27ae54 (note Crossings),
extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - Reference T, worst
     - Mixer overshoot, worst (%)
     - LO buffer overshoot, worst (%)
   * - ss_cold_hv
     - 13.12
     - 0.622
     - 0.014
     - 2.96
   * - ff_hot_lv
     - 29.09
     - 0.664
     - 0
     - 1.89
   * - ss_lowrc_cold
     - 19.66
     - 0.644
     - 0
     - 1.81
   * - ss_lowrc_hot
     - 31.67
     - 0.663
     - 0
     - 0.34
   * - ff_highrc_cold
     - 11.48
     - 0.612
     - 0.018
     - 1.98
   * - ff_highrc_hot
     - 17.11
     - 0.648
     - 0.052
     - 1.02

Every peaking row reads 0 dB at every crossing as well.

Not run
-------

- The open-loop crossover and phase margin of the VGS/R loops on the extracted
  leaves, which cannot be cut open. The open-loop figures above are from the
  schematic.
- Mismatch in the loops bench, and supply steps while a loop settles.
