Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a
failing case that the reviewers worked through by hand, with its fix and the
bench that now shows it. A second reading of the plan added the mixer case at
the end. Figures quoted here are from the schematic at the typical corner unless
a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Balun left out of the IIP3 cascade
     - At -17 dBm the balun input swings 0.28 V peak behind 16 dB of LNA
       gain. A balun biased for gain (gm/Id near 15) holds only 0.15 to
       0.2 V, so the chain lands at -21 to -23 dBm.
     - high
     - Balun in strong inversion with its CS half degenerated, LNA gain
       held near its target and the margin taken after the mixer.
     - ``iip3`` at tt, ss_cold and ss_hot. Balun alone in
       ``benches/blocks/balun_iip3.sp``.
   * - Wake-up counted in voltage time constants
     - Four time constants leave 12 mV on a 0.65 V gate step, a 6 to 12 %
       current error. The LNA gate resistor and Cdc alone reach 0.3 us.
     - high
     - Every current-setting gate within about 1 mV at ready. A ``fast``
       bypass across the LNA gate resistor for 16 cycles, a 48-cycle bias
       window and ready at most 55 cycles after en.
     - ``wake`` (bias_error_pct per block, if_cm_error_mv) at every corner.
   * - Sleep needs clock edges that may not come
     - A core that stops clk_ref with en leaves the macro biased at 5.7 mA.
     - high
     - clk_ref must run for 6 cycles after en falls, and rst_n forces sleep
       with no clock.
     - ``wake`` stops the clock 6 cycles after en falls and reads pd_ua.
       ``seq`` stops the clock 6 cycles after en falls, resets with the clock
       stopped mid-wake and mid-active, and runs the Icarus reset test on the
       RTL and the gates (row sequencer_bench).
   * - An unpowered VDDD reads as bias on
     - With VDDA up and VDDD at 0 V, an active-high pd reads low and the
       reference starts with no ready.
     - high
     - Active-high bias_en, fast and if_en, each with a weak res_high_po
       pull-down at its VDDA-side buffer, and pd made on the VDDA side.
     - ``wake`` ramps VDDA first and VDDD first and reads the supply
       current before reset (row power_up_sleep).
   * - The balun turns supply ripple into differential IF
     - Ld ties the LNA output to vdda, and a 1 pF, 20 kOhm coupling passes
       the ripple to the CS gate at 0.125.
     - high
     - The CS gate is coupled from the CG source node, whose 1/gm shunts
       the ripple. Every coupling has R*C of 5 ns or less.
     - ``psrr`` at every corner with eight mismatch samples.
   * - Mixer and LO buffer headroom fails hot with low-corner poly
     - At 80 C with low-corner res_high_po the I*R drops are 1.5 times
       typical, the mixer stack needs 1.64 V from 1.62 V and the quad's
       common source dips to 0.21 V.
     - high
     - Mixer load drop near 0.35 V at typical, LO levels from a VGS/R
       current that follows the quad, common source at least 0.45 V.
     - ``chain`` prints quad_cs_min_v at every corner (row
       quad_headroom).
   * - The mixer gain ignored the IF load
     - 1 kOhm against 5 kOhm per side is 1.6 dB below (2/pi)*gm*RL.
     - medium
     - The mixer gain counts the 0.5 pF and 10 kOhm IF load, which every
       bench carries.
     - ``chain`` with the IF load. ``model`` measures each block's gain with
       its next stage attached (row model_gain).
   * - The wake bench would read a bias current from a switched-off branch
     - The off half of the LO buffer carries tens of nA, so a 2 % tail error
       moves it by 6 %.
     - medium
     - The LO buffer current is read on its shared load, with lo_p and lo_n
       held at equal levels.
     - ``wake`` at every corner.
   * - Mixer IIP3 out of reach at ss_cold with a constant-gm bias
     - At ss_cold the load drop of a constant-gm mixer is 0.21 V. A gain of
       6 dB then needs gm/I of 15 per volt, about 0.13 V of overdrive and an
       input IIP3 near 0.44 V peak against 0.8 V, which sets the chain below
       -17 dBm.
     - high
     - The mixer takes its tail current from a VGS/R loop like the LO
       buffer's, so its drops follow VGS. Mixer alone at ss_cold: 6.8 dB and
       0.77 V peak (the constant-gm cell gave 4.1 to 4.7 dB and 0.23 to
       0.27 V). The chain IIP3 is -13.7 dBm at tt and -12.1 dBm at ss_cold.
     - ``iip3`` at tt, ss_cold and ss_hot; ``benches/blocks/mixer_iip3.sp``.

Review of the drawn core
------------------------

The plan for the drawn core was read against the specification, the kit and the
project as it stood, before any layout. Each finding below names the run or test
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Devices the kit cannot draw
     - The leaves used res_high_po 1, 4, 12, 24, 40, 45 and 60 um wide, and
       four MIMs were 31.43 um a side. The kit draws and characterises
       res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only, and its MIM
       generator stops at 30 um.
     - high
     - Every such device re-expressed as strips of a drawable width, repeated
       as instances, with the length set for the same resistance including
       the head term of the kit's model, and every large MIM as two. Strips
       that set matching keep the area of the device they replace.
     - Every row on the schematic before drawing, then LVS of each drawn
       leaf in ``signoff/kotrx_core.toml``.
   * - Inner probes and the noise fold lost in a flat extraction
     - Drawn as one flat kotrx_core, the quad's common source would become
       xmixer_cs_p, and chain and ifbw would lose their probes. The noise post
       would fold nothing and read about 0.2 dB low.
     - high
     - Each leaf is drawn as its own cell and listed with its layout key in
       ``signoff/kotrx.toml``, so instance paths survive and the extracted
       nets carry the schematic's names. The noise post fails when it finds
       no mixer device.
     - Every bench on the extracted leaves in the sign-off run; pytest case
       ``noise_no_mixer.txt``.
   * - Stability judged on the schematic while called extracted
     - ``stability.sp`` includes the LNA netlist itself. With the LNA left out
       of the cell list the bench would hold no configured cell, and mu at
       ff_hot (1.21 then) would go unchecked against layout coupling.
     - high
     - The LNA stays listed with its layout key, so its extraction replaces
       the deck's copy.
     - ``stability`` at every corner on the extracted LNA (1.064 at ff_hot).
   * - A model compared with itself
     - With only a flat core, block parameters would be node ratios inside
       one chain run, and the model could not miss.
     - high
     - The drawn leaves stay listed one by one, and the model bench
       simulates each block alone, loaded by its next stage, then runs a chain
       of its own to compare with.
     - ``model`` at every corner (row model_gain), see the note Real-number
       model.
   * - A model-moving fault that nothing simulates
     - A patch to a drawn leaf's schematic moves no figure once the leaf is
       simulated from its layout.
     - high
     - The fault is planted in the reference, which is simulated from its
       schematic: the LNA's bias mirror entered per finger, four times too
       wide. It moves the model's compression point below the row
       input_compression at tt (-26.9 dBm) and ss_cold (-27.9 dBm).
     - ``lna_mirror_per_finger`` in ``signoff/kotrx.toml``.
   * - A layout fault too small to catch
     - An RF route over grounded metal adds about 27 fF and moves S11 at
       ss_cold by under 1 dB, so no row would fail.
     - medium
     - The planted layout fault swaps one quad cross-connection in the
       mixer's layout script.
     - ``quad_cross_swapped`` in ``signoff/kotrx_core.toml``, caught by LVS
       of kotrx_mixer.

Review of the plan beyond the specification
-------------------------------------------

The plan for the drawn macro and the gain step was read against the
specification, the tool notes and the project as it stood with the LNA, balun
and mixer drawn. Findings 16 and 17 are covered by the drawn reference and LO
buffer; the other three belong to the analog macro and the gain step, which are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A one-sided compression row hides the LNA's expansion in low gain
     - The extracted LNA's gain rises about 1.8 dB near -16 dBm. After a
       cascode-steering step the balun and mixer no longer compress enough to
       hide it, so the chain sits 1.5 to 2 dB above its small-signal gain at
       -15 dBm while a P1dB row passes.
     - high
     - Low gain judged as gain within 1 dB of its -40 dBm value in either
       direction up to -15 dBm, the step acting at the input device, and the
       model carrying the expansion.
     - Not run yet (gain step).
   * - Planted faults that stop moving anything once their part is drawn
     - With the reference simulated from its layout, a patch of its schematic
       leaves input_compression at -24.25 dBm. A patch of the coils in
       kotrx_analog no longer applies once that level loses its coils.
     - high
     - lna_mirror_per_finger patches the reference's layout script as well as
       its schematic (build ``make netlist layout``). The coil fault follows the
       coils to their own level with the analog macro.
     - lna_mirror_per_finger in ``signoff/kotrx.toml``. The coil fault is not
       run yet in its new place (analog macro).
   * - Loop benches that cannot produce a phase margin
     - The reference's positive loop never crosses 0 dB, and the VGS/R loops
       lie inside extracted leaves that cannot be cut open. A broken-loop bench
       would run only on the schematic, which rang at 300 MHz where the
       extracted mixer oscillated at 185 MHz.
     - high
     - Each loop judged closed on the extracted leaves with trapezoidal
       integration: the tail current's peaking to an AC current at ib and a
       small step's overshoot for the VGS/R loops, T = 1 - 1/G and no peaking
       for the reference, each at its bias current and 20 % either side.
     - ``loops`` at every corner (rows mixer_loop_peaking, lobuf_loop_peaking,
       reference_loop_gain, reference_loop_peaking) and at the crossings, see
       the note Bias loops.
   * - LVS of the whole macro against the wrong netlists
     - The flow re-synthesises the sequencer and adds buffers, antenna diodes,
       taps and decaps, so its layout cannot match the project's own synthesis
       netlist. buf_2 and inv_2 have no well taps.
     - high
     - The sequencer's SPICE for LVS and the wake bench from the flow's final
       netlist; kit tap cells beside the control cells.
     - Not run yet (analog macro and kotrx drawn).
   * - A gain control behind a clock that may stop, and a pull-down that draws
       in sleep
     - A synchronised gain_lo cannot move while clk_ref is stopped in receive,
       and a gain_lo held high through sleep draws about 11 uA through its
       pull-down.
     - medium
     - gain_lo passed through as gain_lo AND bias_en, unsynchronised.
     - Not run yet (gain step).

Review of the sign-off speed work and the current budget
--------------------------------------------------------

The plan's paragraphs on the sign-off in half the time and on the current budget
were read against the project with all five leaves drawn, before the benches were
shortened. Finding 21 belongs to the current budget, built since.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A planted fault aimed at a one-corner row with no margin
     - With lna_mirror_per_finger the model's compression point is -26.91 dBm
       at tt, -27.59 at ss_cold, -25.20 at ss_hot and -26.71 at ff_hot against
       the -26.6 dBm row (CI on dfbba52). A one-corner row at tt or ff_hot would
       sit inside the 0.2 dB that a shortened bench may move the figure, and
       the current budget changes the mixer that sets compression at ff_hot.
       Aiming the fault at a current row would be cheaper but would no longer
       show a circuit fault moving a model figure.
     - medium
     - The fault's own row input_compression_ss_cold holds the model's
       compression point at ss_cold alone, with its reason; input_compression
       stays at every corner. The fault is rerun once the current budget lands.
     - lna_mirror_per_finger in ``signoff/kotrx.toml``: caught at ss_cold in
       CI on commit 0ee013c (-27.59 dBm, note Run time), and again after the
       current budget in CI on commit 5f20946 (-27.92 dBm, 1.32 dB below the
       row).
   * - Blocks at their shares still exceed a 5.5 mA total
     - The four signal shares add to 5.5 mA, and the reference (0.12 mA) and
       the VGS/R branches of the mixer and LO buffer (0.17 and 0.14 mA) lie
       outside them, so with the mixer at 1.0 mA and the LO buffer at 1.5 mA
       the macro still draws about 5.6 mA.
     - medium
     - The row is the plan's 5.7 mA total (the shares plus 0.2 mA for the
       reference and branches), with each block's current printed at every
       corner.
     - supply_current in CI on commit 5f20946: 5.47 mA at tt, each block at
       its share (note Current budget, which prints every block at every
       corner).
   * - Shortened windows checked at the corner that settles fastest
     - IIP3's worst corner is tt, which settles fastest. Starting the 200 ns
       two-tone window 10 ns after the operating point changes IIP3 by
       -0.04 dB at tt but -0.30 dB at ss_cold and -0.64 dB at ss_hot, whose IF
       pole is lowest; 20 ns gives -0.01, -0.03 and -0.05 dB (the two-tone
       waveforms of the CI run on dfbba52). A check at the worst corner alone
       would accept 10 ns.
     - medium
     - Every shortened bench is compared with its long run at every corner
       that it runs, and the two-tone window starts at 20 ns.
     - The before-and-after table of the note Run time, at every corner of
       chain, iip3, loops, wake, model and lo_swing, repeated after the current
       budget at every corner (long windows on commit 5f20946 against CI on the
       same commit).

Review of the current budget change
-----------------------------------

The chosen change (note Current budget, first cut on the schematic) was read
against the specification, the plan and the issue before the mixer and LO buffer
were redrawn. The reader ran nothing. Runs named below are on the extracted
leaves.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IIP3 at tt with no margin
     - The first cut cost 0.78 dB of IIP3 at tt on the schematic (-14.12 to
       -14.90 dBm), 0.10 dB above the -15 dBm design target, and the margin
       relied on the 0.26 dB that extraction had added before.
     - high
     - The transconductor keeps 32 um, the mixer's branches give up 20 uA
       (halved ib copy) and the tail takes the rest of the 1.0 mA share. A
       0.95 mA tail, as the reader proposed, does not fit the share with its
       0.15 mA of branches, so it was not taken.
     - ``iip3`` in CI on 5f20946 with the final 30 um quad: -14.79 dBm at tt,
       -13.43 at ss_cold, -12.63 at ss_hot.
   * - VGS/R loops resized and started from the rails
     - Every device of both loops changed and pd now holds the mirrors at their
       rails in sleep, with no loop or wake figure in the change.
     - medium
     - No change beyond the check. The compensation capacitors stay, because the
       loops show no peaking.
     - In CI on 5f20946: ``loops`` shows no peaking at any corner and step
       overshoot at most 0.04 % (mixer) and 1.21 % (LO buffer, ss_hot);
       ``wake`` holds every bias within 0.0084 % of final at ready (ss_cold).
   * - Noise figure close to its target
     - 7.78 dB at ss_hot on the schematic and about 8.4 dB expected once drawn,
       against 8.5 dB, while the estimate holds the quad static and cannot see
       more switching noise from a slower LO edge.
     - medium
     - The transconductor keeps its width. The blind spot is stated beside the
       figure in the note Current budget.
     - ``noise`` at ss_hot in CI on 5f20946: 8.39 dB.
   * - Mirror ratios that do not follow from the widths
     - A 2 um MN0 against 4 to 10 um tail fingers gave 21 to 25 % more tail
       than the ratio, by an amount that moves with corner, and a narrow diode
       carries more mismatch.
     - medium
     - MN0 is one finger of MT in both blocks, drawn beside MT in its guard
       ring, and MP3 is two MPR units.
     - Per-block currents from ``chain`` at every corner (note Current budget),
       ``make psrr-seeds``.
   * - LO swing at ff_hot thin
     - 0.434 V alone into the mixer at ff_hot on the schematic, 34 mV over the
       row before extraction and with a bias from the bench.
     - medium
     - The loads went to 2.85 x 2.6 um and RT to 28.5 um, which holds the tail
       at its share with 9 % more load.
     - In CI on 5f20946: 0.470 V at ff_hot alone, 0.495 V in the chain, quad
       common source 0.508 V at ss_cold. ``make crossings`` then showed the
       40 um quad of the first cut losing the swing at ff_highrc_hot (0.384 V),
       so the quad went to 30 um (0.413 V there, note Crossings).
   * - IF pole and supply rejection not reported
     - The longer IF loads lower the IF pole and raise the differential output
       for a current imbalance.
     - medium
     - No MIM change: the narrower quad and the lower current keep the pole.
     - In CI on 5f20946: IF bandwidth at least 55.2 MHz (ss_hot, was 58.0),
       supply rejection at worst -46.25 dB of eight samples (ss_hot). ``make
       psrr-seeds`` on the same circuits: no seed of 100 above -46 dB at tt or
       ss_cold.
   * - Rows the issue asks for
     - No supply-current, reference-current or sleep rows, no settled sleep
       reading, and fault patches written against the old lines.
     - medium
     - Rows supply_current, reference_current, quiet_sleep and
       quiet_sleep_settled; the fault reference_resistor_short; the patch of
       quad_cross_swapped moved with the redraw.
     - CI on 5f20946 ends SIGNOFF PASS with the new rows met and
       reference_resistor_short caught (29.65 uA at tt).
   * - Compensation nodes left charged in sleep
     - pd pulls the mirror gates but not the loops' compensation node rep_d, and a
       re-enable after the shortest sleep is not simulated.
     - low
     - rep_d drives only the loop amplifier MI, whose source switch MS is off
       while ib is low, so no branch current flows from it in sleep. The
       re-enable after a 6-cycle sleep was not added to the wake bench.
     - ``wake`` at ff_hot in CI on 5f20946: 0.157 uA 4 us after sleep and
       0.142 uA settled.
       Re-enable after the shortest sleep: not run.
