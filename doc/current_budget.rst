Current budget
==============

The specification budgets about 5.5 mA for the signal path (LNA 2, balun 1,
mixer 1 and LO buffer 1.5 mA), and the plan adds 0.2 mA for the reference and
the VGS/R branches. Before this change the macro drew 7.27 mA at tt. The LNA
(1.96 mA) and the balun (0.97 mA) were already at their shares, so the cut is
taken in the LO buffer and the mixer. Each block's current is read on its own
vdda feed in the chain bench (a 0 V ammeter in each feed of the analog level,
written by ``scripts/meter_feeds``), and the LNA's includes its load coil Ld.

LO buffer
---------

The LO buffer is a CML pair with resistive loads, DC coupled to the gates of the
mixer's quad. Its tail is a multiple of a VGS/R current set by a low-VT replica
of the quad's on switch, so the swing follows the VGS that the quad needs. We
halve its current and take the swing back from the loads and the quad's
capacitance.

- The tail goes from 2.6 to about 1.3 mA at tt. MT is 32 fingers of 4/0.3 um
  (was 28 of 10 um) and MN0 one more such finger, fed by MP3 at two MPR units,
  and RT goes from 27 to 28.5 um.
- The loads go from 2.85 x 0.55 um to 2.85 x 2.6 um.
- The quad goes from 60 to 30 um a device.
- The replica is 0.9 um at 10 uA (11 uA/um, a little below the quad's 13 uA/um).
  The copy of ib that feeds it is halved (MB1 one 1/1 unit, MB0 two), which
  saves 10 uA in each of the two copy branches.

Load seen at lop on the schematic, LO buffer into the mixer with the LO at its
DC state: resistance at low frequency, capacitance a side from the -3 dB
frequency (the quad's gates, the pair's drains and the 20 fF wire estimate),
and the load at the LO.

.. list-table::
   :header-rows: 1

   * - Corner
     - R a side (ohm)
     - C a side (pF)
     - Load pole (GHz)
     - Load at 2.43 GHz (ohm)
   * - tt
     - 416 (was 200)
     - 0.086 (was 0.129)
     - 4.47 (was 6.14)
     - 364 (was 185)
   * - ss_cold
     - 460 (was 223)
     - 0.088 (was 0.132)
     - 3.94 (was 5.39)
     - 389 (was 201)
   * - ss_hot
     - 488 (was 232)
     - 0.087 (was 0.130)
     - 3.76 (was 5.26)
     - 408 (was 210)
   * - ff_hot
     - 368 (was 176)
     - 0.084 (was 0.128)
     - 5.15 (was 7.03)
     - 331 (was 165)

A narrower quad needs less drive but switches at a higher current density and
so costs common-source headroom. The 40 um quad of the first cut held every
locked corner, but at the crossing ff_highrc_hot (ff, 1.62 V, 80 C, high-corner
poly) the LO swing fell to 0.384 V in the chain, because high-corner poly sets
both the least tail current and the lowest load pole. 30 um gives 0.413 V there
for 18 mV less common source at ss_lowrc_cold (note Crossings).

Mixer
-----

The mixer's tail goes from 1.03 to about 0.80 mA at tt. MT is 16 fingers of
3.75/0.5 um with MN0 one more such finger, fed by MP3 at two MPR units, and the
ib copy is halved like the LO buffer's (MB1 1 um, MR 1 um). MG follows the
transconductor's lower density (2 um). The IF loads go from 1.41 x 3.4 to
1.41 x 3.8 um, to keep the load drop and the gain. The transconductor keeps its
32 um devices, because a narrower pair (24 um) gained 0.4 dB of IIP3 but lost
1.2 dB of gain and 0.25 dB of noise figure at ss_hot, and the noise figure has
the least margin. With 17 tail fingers the extracted mixer drew 1.007 mA at tt,
over its share, so it has 16.

Power-down
----------

After bias_en falls, the reference pulls ib to ground, but before this change
nothing pulled the gates of the PMOS mirrors inside the mixer and the LO buffer
(ref_p, pbias) to vdda or their NMOS tail mirror (tail_g) to ground. Those gates
discharged through their own diode-connected devices in weak inversion, and the
tail mirrors multiplied the residue. Both blocks now take pd, the line that the
reference already takes. In each block pd turns on an NMOS switch from tail_g
to vss, and its inverse turns on PMOS switches from ref_p and pbias to vdda.
The switches are minimum devices, small against the mirrors they pull. The loop's compensation node rep_d is
not pulled: it drives only the loop amplifier MI, whose source switch MS is off
while ib is low. The LNA and the balun mirror ib directly, so the reference's own
pull-down already turns them off.

Currents
--------

Each block's vdda current while receiving -40 dBm with the LO at 0.4 V peak
differential, from the chain bench in CI's sign-off run on commit 5f20946
(extracted leaves). The row supply_current holds the total at tt to 5.7 mA, and
reference_current holds the mean of the reference's four outputs at tt to 18 to
22 uA. Before the change (the issue's ammeter run on commit 906cd31) the blocks
drew 1.96, 0.97, 1.20, 3.02 and 0.12 mA at tt, 7.27 mA in all.

.. list-table::
   :header-rows: 1

   * - Block
     - Share at tt (mA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - LNA, with Ld
     - 2.0
     - 1.965
     - 1.136
     - 1.688
     - 3.253
   * - Balun
     - 1.0
     - 0.965
     - 0.553
     - 0.857
     - 1.602
   * - Mixer
     - 1.0
     - 0.960
     - 0.953
     - 0.854
     - 1.032
   * - LO buffer
     - 1.5
     - 1.460
     - 1.434
     - 1.348
     - 1.532
   * - Reference
     - 0.2 with the branches
     - 0.120
     - 0.073
     - 0.111
     - 0.191
   * - Total, vdda
     - 5.7
     - 5.471
     - 4.150
     - 4.858
     - 7.610
   * - Reference output, mean (uA)
     - 20
     - 19.96
     - 12.13
     - 18.41
     - 31.68

The shares hold at tt. Away from tt the blocks follow their references by
design: the LNA and the balun mirror the beta multiplier's current, which is
highest at ff_hot, while the mixer and the LO buffer set their tails from VGS/R
and move much less. The planted fault reference_resistor_short (R1 20 % short in
the schematic and the layout script) gives 29.65 uA at tt and fails the row
reference_current.

Figures against the design targets
----------------------------------

Same CI run, extracted leaves. The worst corner of each figure is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target or row
     - Before (CI on 0ee013c)
     - After (CI on 5f20946)
   * - Gain, worst corner
     - at least 21.5 dB (design target)
     - 22.32 dB (ss_hot)
     - 22.27 dB (ss_hot)
   * - Noise figure estimate, worst corner
     - at most 8.5 dB (design target)
     - 8.31 dB (ss_hot)
     - 8.39 dB (ss_hot)
   * - IIP3, worst of tt and the slow corners
     - at least -15 dBm (design target)
     - -13.86 dBm (tt)
     - -14.79 dBm (tt)
   * - Supply rejection, worst of 8 samples
     - at most -45 dB (design target)
     - -46.11 dB (ss_cold)
     - -46.25 dB (ss_hot)
   * - LO swing in the chain, worst corner
     - at least 0.4 V (row lo_swing)
     - 0.504 V (ff_hot)
     - 0.495 V (ff_hot)
   * - LO swing, LO buffer alone, worst corner
     - at least 0.4 V (row lobuf_swing)
     - 0.482 V (ff_hot)
     - 0.470 V (ff_hot)
   * - Quad common source, worst corner
     - at least 0.45 V (row quad_headroom)
     - 0.536 V (ss_cold)
     - 0.508 V (ss_cold)
   * - Total vdda current at tt
     - at most 5.7 mA (row supply_current)
     - 7.27 mA
     - 5.47 mA
   * - Power at tt
     - at most 20 mW (row active_power)
     - 13.09 mW
     - 9.85 mW
   * - Sleep current 4 us after sleep, ff_hot
     - at most 0.5 uA (row quiet_sleep)
     - 0.942 uA
     - 0.157 uA
   * - Sleep current settled, ff_hot
     - at most 0.5 uA (row quiet_sleep_settled)
     - not read
     - 0.142 uA

The noise figure is a .noise estimate with the quad held at its DC states, so it
does not count the switching noise that a slower LO edge adds; its 0.11 dB of
margin is the thinnest of the four targets. IIP3 at tt has 0.21 dB. The LO swing
alone was read by the core configuration's run in the same CI.
