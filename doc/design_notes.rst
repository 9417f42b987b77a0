Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause
and the fix that stands in the design now. Block figures come from the block
benches in ``benches/blocks`` run by ``scripts/blockrun`` on the schematic.

Reference
---------

- **Too little PMOS drive.** pfet_01v8 needs 1.16 V of VSG at 20 uA with W/L = 2,
  which left no room for the NMOS stack at ss_cold. The mirror PMOS went to
  W/L = 20 at L = 1, which leaves 0.19 V of margin on the core NMOS at ss_cold.
- **No start without the injector.** With the injector removed the start-up
  bench stays near 1 nA in every case. The injector (M23) pulls pbias only while
  the sense device sees the core branch below its operating point.
- **False settling from trapezoidal integration.** The ib currents wobbled by
  about 1 % for microseconds while every node voltage stood still, which read as
  1.1 to 1.4 us of settling. The bias benches use gear integration, which gives
  57 to 107 ns to 0.5 %.
- **A parameter named ln** broke the kit's model expressions, because ngspice
  reads it as the logarithm. It was renamed.

LNA and balun
-------------

- **mu of 1.01 near 10 GHz.** At high frequency mu tends to 1/|S22|, and the
  lossless tank MIM held |S22| near 1. A 10 ohm res_high_po in series with the
  tank MIM raised mu_min to 1.26 at the cost of about 1.5 dB of gain, which a
  larger Ld won back.
- **Noise through the balun's ib node.** The first typical run gave a 6.3 dB
  port-to-balun NF because the noise of the bias resistor and diode reached the
  sink gate undecoupled. 2 pF on ib brought it to 5.5 dB.
- **Balun headroom at ss_hot.** The sink and the PMOS mirror of the CG gate bias
  had no margin left. The mirror was widened to W = 32 and the CG input node
  raised to about 0.4 V.
- **The CG half limited the balun IIP3.** Without degeneration the CG device
  gave only 0.24 to 0.36 V peak at any overdrive that fits under its gate bias.
  Both halves are now degenerated, for 0.95 V at tt and 0.96 V at ss_cold.

Mixer and LO buffer
-------------------

- **A constant-gm mixer cannot reach its gain at ss_cold.** With 700 ohm loads
  and the 0.21 V load drop that a constant-gm current gives there, the mixer
  reached 4.1 to 4.7 dB with an input IIP3 of 0.23 to 0.27 V, even with no
  degeneration. The mixer now takes its tail from a VGS/R loop like the LO
  buffer's, so its drops follow VGS (within -6 % to +8 % of typical). It gives
  6.8 dB and 0.77 V at ss_cold.
- **The bias loop railed.** A PMOS diode stacked on the replica VGS needs 1.15 to
  1.27 V plus 0.8 V. The loop is now closed through an NMOS common-source stage.
- **A leakage-fed state with ib off.** Without ib the loop could settle on
  leakage. A series device gated by ib now opens it.
- **Quad common source too low.** With 20 um quad devices, a 100 ohm shared load
  and 390 ohm LO loads the common source fell to 0.34 to 0.41 V at ss_cold and
  ss_hot. The quad went to 40 um, the shared load to 13 ohm and the LO loads to
  300 ohm.
- **A weak IF clamp.** At 2/4 um the clamp cut the IF by 4 dB. At 20/20 um it
  cuts 12.8 dB.

Top level and benches
---------------------

- **MF is not a parameter of the kit's MIM model.** The kit's
  sky130_fd_pr__cap_mim_m3_1 takes w, l and mult, and mult only scales its
  mismatch. An MF=10 decoupling cap was therefore 1.8 pF. Cdc and the
  decoupling now use the instance multiplier m (Cdc 4 x 25 x 25 um, 5 pF, and
  the decoupling 16 x 30 x 30 um, 29 pF), which ngspice honours on the kit's
  subcircuit. A check at 100 MHz gave 5.0 pF for m = 4.
- **The supply-rejection bench lost its first state.** A second .ac opens a new
  plot, and the first state's vector is no longer reachable. Its figure is kept
  in a control variable.
- **Fourier windows that miss the sample grid.** The transient's samples do not
  land on the window edges, which leaked a 20 MHz tone into the 10 MHz figure by
  0.15 dB. measure.py interpolates both edges.
- **Comparisons in control blocks.** Inside a let, > and < are taken as output
  redirection. Every comparison uses gt and lt.
- **Slow gate-level transients.** A 20 ps step cap made the sequencer's gate
  bench run at 12 minutes per microsecond. The wake bench caps the step at 2 ns,
  and the clock edges set the step where it matters.
- **A ringing sequencer supply.** With 1 nH and 0.2 ohm in front of nothing but
  the cells' own capacitance, vddd rang near 10 GHz with a Q of several hundred
  after every clock edge, and the wake bench took 16 minutes at typical. kotrx
  now decouples vddd with 7 pF of MIM behind a 12 ohm res_high_po, about
  sqrt(L/C), and the same bench takes 3.3 minutes.
- **Block benches on nominal poly.** scripts/blockrun first took the slow and fast
  transistor corners with nominal resistor and MIM parameters, while the
  sign-off takes the high and low ones. The reference read 5.8 kohm at ss_cold
  where the sign-off reads 6.6 kohm. blockrun now takes the same parameter files,
  and the block figures quoted for slow and fast corners in the reports of that
  first cut are on nominal passives.
