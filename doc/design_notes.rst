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

Margins before drawing
----------------------

- **Widths the kit does not draw.** Converting the leaves to 0.69 to 5.73 um
  strips, the head term of the kit's res_high_po model (346 ohm um over the
  width) dominates wide, short resistors, so each strip length is solved for
  the same total resistance rather than scaled. A first conversion of the
  balun's degeneration to two 2.85 um strips cut its area from 240 to 8 um2
  and moved the worst of the eight supply-rejection samples at ss_cold from
  -41.7 to -38.6 dB. Strips that set matching keep the area of the device they
  replace (four 5.73 x 9.51 um strips for each 24 x 10 um resistor).
- **Supply ripple through the mixer input.** On the nominal sample at ss_cold
  the balun's two halves leave 0.039 of the vdda ripple differential at their
  outputs (-27 dB), because the CS half presents a lower output resistance to
  its load than the CG half. The mixer's 3.9 ns input coupling passed that to
  the transconductor at -31 dB, for -44.7 dB at the IF. The bias resistors
  RBP and RBN went from 8.2 to 3.4 kohm (1.6 ns).
- **Supply ripple on the quad's common source.** The LO levels follow vdda, so
  the quad's common source, which is the transconductor's drain, carries the
  full ripple. At 20/0.15 um the pair's output conductance and its sensitivity
  to length turned that into differential current with mismatch. The pair is
  32/0.25 um (26 times less sensitive to length, 2.7 times to width) and its
  degeneration 76 ohm.
- **The VGS/R loop out of headroom at ss_cold.** In the worst of 100 seeds the
  series switch MS dropped 0.35 V, the loop amplifier's input rep_d rose to
  1.46 V and MP1 left saturation. The loop lost its gain at 1 MHz, and the
  mixer's tail and Gm bias carried the ripple as common-mode current (rf_b at
  -6.8 dB of vdda against -19 dB nominally), which the pair's mismatch made
  differential: -35.9 dB. MS is 8 um wide in the mixer and the LO buffer.
- **A bias loop that rang.** Widening the loop amplifier MI to 8 um as well
  took the loop's phase margin: the schematic rang at 300 MHz and the extracted
  mixer oscillated at 185 MHz, 0.25 V peak to peak on rep_g. Block benches with
  gear integration damped it away, and only the trapezoidal wake bench showed
  it, as a 10.7 % mixer current error at ready. MI is back at 4 um and the
  mixer's CR is 26 x 15.5 um. A loop that is only shown stable under gear
  integration is not taken as stable.
- **Noise at ss_hot.** The heavier mixer degeneration and the lower RBP raised
  the estimate to 9.1 dB at ss_hot. The LNA load went from 6 to 8 nH, which
  raises its parallel resistance at Q = 5 by a third, with the tank MIM cut to
  resonate. mu at ff_hot fell from 1.21 to 1.10 on the schematic, and a tank
  damping resistor of 14 ohm (from 11) brought it back to 1.11.
- **The quad's common source at ss_cold.** The LO buffer's VGS/R tail gives
  its largest swing, 0.48 V peak differential, where the quad's VGS is highest,
  so the LO crossing sat at 1.35 V and the common source at 0.464 V. The LO
  loads are shorter (about 245 ohm), the shared sense load is sixteen strips
  (6.3 ohm), and the quad is 60 um per device. The swing is 0.37 V at ff_hot,
  below the 0.4 V of the plan, and the chain gain at ff_hot is given in the
  README.

Reference and LO buffer drawn
-----------------------------

- **The LO swing missed 0.4 V at every corner.** The LO buffer's VGS/R tail gives
  a swing that follows the replica's VGS, which is highest at the slow cold
  corners, where the quad's own VGS is highest too. Every standard-VT sizing
  run of the LO buffer alone into the extracted mixer (tail current, loads, pair
  and quad width, bench ``lo_swing`` at the locked corners and the crossings)
  that gave 0.4 V at ff_hot_lv left the quad's common source at 0.48 to 0.49 V at
  ss_lowrc_cold. The quad and the LO buffer's replica are now low-VT devices, the
  replica at the quad's on-switch density (8.6 uA/um, 2.3 um at 20 uA), which
  lifts the common source by about 0.1 V. The tail went to 2.6 mA (MP3 three
  times MPR, MT 47 times MN0), the pair to 40 um and the loads to 2.85 x 0.55 um.
- **A low-VT quad took the IF's headroom.** With the common source 0.1 V higher,
  the IF peaks of the two-tone run pushed the quad toward triode: IIP3 at ss_cold
  fell from -13.6 to -15.4 dBm (``iip3`` on the schematic). The mixer loads went
  from 1.41 x 4.3 to 1.41 x 3.4 um (0.53 V of drop at tt), which gave -13.5 dBm
  for 0.9 dB less gain.
- **A series switch that let ib past the loop.** At 80 % of its bias current at
  ss_cold the 8 um switch MS sat near saturation, so ib modulated the loop
  amplifier's source directly and the tail current's response to ib rose 13 to
  19 dB above its DC value (``loops`` on the schematic). MS is 48 um in both
  blocks, deep in triode at every corner.
- **VGS/R loops with 1 to 48 degrees of margin.** Opened at the replica's gate
  (``scripts/open_loop`` on the schematic), both loops crossed over at 130 to
  380 MHz, above their second poles at ref_p and rep_g, with 23 to 48 degrees in
  the mixer and 1 to 29 in the LO buffer. A loop amplifier MI of 4/2 um in each
  block and 3.6 pF on rep_d in the mixer (two 30 um MIMs) bring the mixer's
  crossover to 28 to 53 MHz with 71 to 78 degrees at the four corners. The LO
  buffer first had 3.6 pF as well, which gave 68 degrees at ff_hot on the
  schematic, but its extracted tail current still peaked 0.8 dB at 120 % of its
  bias current there. With 5.4 pF (two more MIMs of 30 x 15 um) it crosses over at
  22 to 39 MHz with 75 to 80 degrees, and the extracted tail shows no peaking.
- **An IF clamp that stayed open at ss_cold.** The IF sits mid-supply, where
  neither device of a standard-VT transmission gate has any gate drive at the
  slow cold corner. The 20/20 um gate took 0.3 dB off at ss_cold and 12 dB at
  tt, and even 80/80 um took 2.2 dB at ss_cold (chain and small-signal runs on
  the schematic). The clamp is a low-VT gate of 400 um NMOS and 600 um PMOS, and
  the IF MIMs went to 24 um to keep the IF pole.
- **A reference moved by an offset in its own loop.** The loops bench first
  moved the reference to 80 % and 120 % of its current with a DC current into
  its diode. The diode then carried more or less than its mirror, and the loop
  gain read at 80 % at tt was 0.724, that of a loop with an offset that the
  circuit never has. A current in proportion to the output, fed into the source
  resistor, now scales that resistor instead, and T at 80 % reads 0.629
  (``loops`` at tt, extracted).
- **RSH strips too short to draw.** The kit's 5.73 um generator shortens a body by
  0.16 um, so the 0.5 um sense strips failed P+ poly.1a in Magic's rules and no
  clean body read back within 1 % of 0.5 um. They are 0.52 um long.
- **A mixer frame that lost its supply.** The mixer's height followed the top of
  its load strips, so the shorter loads moved its vdda strap 1 um below the core's
  vdda bus and left a well floating in the core's LVS. The mixer's frame is fixed
  at 86 um.

Sleep current
-------------

- **The vdda current tail after sleep.** After bias_en falls the vdda current
  falls as 1/t: 4.7, 1.7, 0.81, 0.39 and 0.23 uA in the LO buffer at 0.2, 0.5,
  1, 2 and 3.6 us at ff_hot, a constant product of about 0.85 uA us. When ib
  is pulled to ground, nothing pulls the gates of the PMOS mirrors inside the
  LO buffer and the mixer (ref_p) to vdda. Each gate then charges up through its
  own diode-connected device in weak inversion, whose current falls as
  C n Vt / t, and the 30:1 tail mirror of the LO buffer and the 20:1 one of the
  mixer multiply it. It carries about 2.5 pC in all and the settled sleep current
  meets its row, so it is not mended here. A pull-up on ref_p in sleep would need
  a power-down input on both blocks, and the mixer is drawn. The LO buffer's
  larger tail mirror (47:1 from 30:1, MP3 1.5 times wider) raises the residue
  that the sleep row reads 4 us after sleep.

Current budget
--------------

The sizes in this section replace those of the LO buffer, its replica and the
mirrors given under Reference and LO buffer drawn and Sleep current (note
Current budget).

- **A mixer cut by its tail alone lost 1 dB of IIP3.** With the tail from 1.03 to
  0.83 mA and nothing else changed, IIP3 at tt fell from -14.12 to -15.11 dBm on
  the schematic. A narrower transconductor (24 um) won 0.4 dB of it back but
  cost 1.2 dB of gain and 0.25 dB of noise figure at ss_hot, where the noise
  figure has the least margin. The transconductor keeps its 32 um, the ib copy
  that feeds the replica is halved, and the tail takes what is left of the
  1.0 mA share (0.84 mA), which gives -14.92 dBm at tt.
- **A 2 um diode against 10 um tail fingers.** The first cut took the tail
  mirrors' ratio from width alone (MN0 of 2 um against tail fingers of 4 to
  10 um) and drew 21 to 25 % more tail current than the ratio gave, by an amount
  that moves with corner. MN0 is now one finger of MT in both blocks, and MP3 is
  two MPR units.
- **An LO buffer at its share to 0.3 %.** With 32 tail fingers and 2.85 x 2.4 um
  loads the LO buffer drew 1.496 mA at tt on the schematic. RT went from 27 to
  28.5 um and the loads to 2.6 um, which sets 1.42 mA and keeps the LO swing at
  ff_hot (0.472 V alone into the mixer).
- **A mixer over its share once extracted.** With 17 tail fingers the mixer drew
  0.984 mA at tt on the schematic but 1.007 mA extracted (chain on commit
  08574ad). Lengthening RB to trim it failed DRC against the bias resistors
  above it, so MT has 16 fingers: 0.960 mA extracted.
- **A 40 um quad that lost the LO swing at a crossing.** The first cut held every
  locked corner, but ``make crossings`` on commit 8f07791 read 0.384 V of LO
  swing at ff_highrc_hot, where high-corner poly gives the LO buffer both its
  least current and its lowest load pole. The quad went to 30 um, drawn as
  3.75 um fingers in rows that keep their old top, because rows that moved down
  brought the quad's IF buses within 0.14 um of the clamp's at the spines. The
  swing there is 0.413 V and the quad's common source at ss_lowrc_cold 0.480 V,
  under the crossings' 0.5 V target (pending, note Crossings).
- **The sleep current tail is gone.** pd now pulls pbias and ref_p to vdda and
  tail_g to vss in both blocks, so nothing discharges through a mirror after
  sleep. At ff_hot the wake bench reads 0.157 uA 4 us after sleep (0.942 uA
  before) and 0.142 uA settled (CI on 5f20946, extracted leaves).

Sign-off run time
-----------------

- **A model bench six decks wide.** With the windows shortened, the model bench
  first ran its six transistor decks at once. signoff counts a bench as one
  core, so with four corners of it among seven other benches up to about thirty
  ngspice processes shared eight cores: the wake bench beside them took 350 to
  370 s a corner instead of 262 to 272 s, and CI on 2d68214 took 78.8
  CPU-minutes against the plan's 75. Two decks at a time, longest first, brought
  CI on 0ee013c to 65.3 CPU-minutes and 11 min 19 s (note Run time).

- **Ammeters that slowed every analog bench.** The metered analog level (a 0 V
  source in each block's feed) first served every bench of the shared fixture.
  CI on f3807c2 took 15 min 40 s and 95 CPU-minutes, and a solo run of the
  unchanged two-tone deck at tt took 191 s with the ammeters and 168 s without
  (146 s on 6b3720a, before the current budget, on the same day). Only the
  chain bench, which prints the block currents, now includes the metered level.
- **A planted fault that stopped reaching the benches.** With the benches on the
  metered level, which is built from spice/kotrx_analog.spice, the patch of
  no_degeneration_coil changed nothing that was simulated and CI on f3807c2
  reported it uncaught. The fault now rebuilds the netlists.

Layout and extraction
---------------------

- **A core script that emptied its leaves.** The core's first script loaded the
  three leaves by name from the project root, where Magic did not find them,
  and its writeall then saved empty copies over the drawn leaves. The core now
  adds build/layout to Magic's path and writes only itself.
- **Fixed coordinates around resizable devices.** The LNA's gate band met the
  Cex top plate at a fixed height, and the tank strap assumed the 11.7 um MIM.
  Shrinking either left Cex floating (S11 at ss_cold read -1.2 dB) or broke the
  metal4 spacing. The script now keeps Cex's top edge under the gate band and the
  strap inside C2 for any size. The mixer's bias tracks sat inside the 8 um MS,
  which shorted ib to vss; they moved up by 3 um.
- **Extraction detuned the LNA.** The extracted LNA adds 41 fF gate to source,
  24 fF gate to ground and about 60 fF on its output. S11 at ss_cold went from
  -12.2 to -10.1 dB and the noise estimate at ss_hot from 7.9 to 10.0 dB. Cex
  went from 18.52 to 17.2 um and the tank MIM from 11.7 to 8.8 um, found by a
  sweep on the extracted leaves: S11 -12.1 dB at ss_cold, noise 8.21 dB at
  ss_hot, mu 1.064 at ff_hot.
- **Magic's generators.** A script-level proc named snap breaks
  magic::gencell, which calls Magic's own snap. Multi-finger nfets alternate
  their gate contacts between the top and bottom rows whatever topc and botc
  say, so both rows are strapped. A single-finger nfet leaves a gate pad below
  the metal1 minimum area, which the scripts pad.
