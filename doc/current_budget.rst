Current budget
==============

The specification budgets about 5.5 mA for the signal path (LNA 2, balun 1,
mixer 1 and LO buffer 1.5 mA), and the plan adds 0.2 mA for the reference and
the VGS/R branches. Before this change the macro drew 7.27 mA at tt. The LNA
(1.96 mA) and the balun (0.97 mA) were already at their shares, so the cut is
taken in the LO buffer and the mixer.

LO buffer
---------

The LO buffer is a CML pair with resistive loads, DC coupled to the gates of
the mixer's quad. Its tail is a multiple of a VGS/R current set by a replica of
the quad's on switch, so the swing follows the VGS that the quad needs. We
halve its current and take the swing back from the loads.

- The tail goes from 2.6 to about 1.3 mA: MT from 280 to 112 um, with MP3 at
  one MPR (16 um, was 48 um) into MN0 of 2 um (was 6 um).
- The loads go from 2.85 x 0.55 um to 2.85 x 2.2 um, 376 ohm a side at tt
  with the pair's output resistance (was 200 ohm).
- The quad goes from 60 to 40 um a device, which takes the gate capacitance
  a side from 0.129 to 0.100 pF, LO buffer drains and wire estimate included.
  The load pole then moves from 6.1 to 4.2 GHz at tt, and the load is
  324 ohm at 2.43 GHz (was 185 ohm).
- The replica follows the quad's on-switch density, 0.9 um at 10 uA
  (about 11 uA/um). The copy of ib that feeds it is halved (MB1 from 2 to
  1 um), which saves 10 uA in each of the two copy branches.

The narrower quad carries 11 uA/um instead of 8.6, so its VGS rises, but the
lower mixer current and the replica's higher density hold the common source.
A wider quad (50 um) moved the swing by 2 % and IIP3 by less than 0.1 dB, so
the quad is sized for capacitance.

Mixer
-----

The mixer's tail goes from about 1.03 to 0.84 mA, MT from 80 to 58 um with MP3
at one MPR (16 um, was 32 um) into MN0 of 2 um (was 4 um), and its ib copy is
halved like the LO buffer's (MB1 1 um, MR 1 um). Its branches then take 0.12
instead of 0.165 mA. The IF loads go from 1.41 x 3.4 to 1.41 x 3.8 um, to keep
the load drop and the gain. The transconductor keeps its 32 um devices, because
a narrower pair (24 um) gained 0.4 dB of IIP3 but lost 1.2 dB of gain and
0.25 dB of noise figure at ss_hot, and noise figure has the least margin.

Power-down
----------

After bias_en falls, ib goes to ground but nothing pulls the gates of the
PMOS mirrors inside the mixer and the LO buffer (ref_p, pbias) to vdda or their
NMOS tail mirror (tail_g) to ground. Those gates then discharge through their
own diode-connected devices in weak inversion, and the tail mirrors (now 70:1
and 35:1 in current) multiply the residue. Both blocks get a pd input, the
line that the reference already takes. In each block, pd turns on an NMOS
switch from tail_g to vss, and its inverse turns on PMOS switches from ref_p
and pbias to vdda. The switches are minimum devices, so they add no load on
the mirrors while receiving.

Figures on the schematic
------------------------

LO buffer alone into the mixer (scratch runs of the bench ``lo_swing`` on the
schematic, LO 2.430 GHz at 0.4 V peak differential, 20 uA bias from the bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - LO swing (V)
     - Quad common source (V)
     - LO buffer (mA)
     - Mixer (mA)
   * - tt
     - 0.513 (was 0.576)
     - 0.804 (was 0.805)
     - 1.45 (was 2.95)
     - 0.96 (was 1.19)
   * - ss_cold
     - 0.607 (was 0.666)
     - 0.509 (was 0.519)
     - 1.56 (was 3.02)
     - 1.05 (was 1.26)
   * - ss_hot
     - 0.539 (was 0.589)
     - 0.602 (was 0.617)
     - 1.40 (was 2.74)
     - 0.87 (was 1.06)
   * - ff_hot
     - 0.434 (was 0.483)
     - 1.097 (was 1.105)
     - 1.37 (was 2.81)
     - 0.93 (was 1.16)

Chain on the schematic (scratch runs of ``chain``, ``noise`` and ``iip3`` with
the new sizes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - IIP3 (dBm)
     - Power (mW)
   * - tt
     - 25.60 (was 25.53)
     - 6.39 (was 6.32)
     - -14.90 (was -14.12)
     - 9.87 (was 12.97)
   * - ss_cold
     - 25.58 (was 25.48)
     - 7.32 (was 7.28)
     - -14.02 (was -13.45)
     - 7.30 (was 9.96)
   * - ss_hot
     - 23.81 (was 23.72)
     - 7.78 (was 7.72)
     - -13.50 (was -12.90)
     - 8.34 (was 10.80)
   * - ff_hot
     - 25.58 (was 25.45)
     - 5.55 (was 5.48)
     - -15.64 (was -14.85)
     - 14.26 (was 17.76)

The extracted chain read 1.4 dB less gain and 0.6 dB more noise figure than the
schematic at ss_hot before this change, and 0.26 dB more IIP3 at tt, so the
design targets (gain at least 21.5 dB, NF at most 8.5 dB, IIP3 at least -15 dBm
at tt and the slow corners) are expected near 22.4 dB, 8.4 dB and -14.6 dBm
once drawn.
