Real-number model
=================

``model/kotrx_model.sv`` is a SystemVerilog model of the whole front end, from
the EMF behind the 50 ohm port to the differential IF, with the wake-up and sleep
that the sequencer drives. It steps in fixed time (5 ps for RF work, 1 ns for
wake-only benches) and carries real values only.

Signal path
-----------

Each step the model computes, in order:

- the incident port voltage, EMF/2, plus seeded white noise of density
  F k T0 R_s (F the DSB noise figure), so that both sidebands are converted as
  in the noise estimate;
- the LNA, a unit-peak second-order band-pass at f0 with quality Q, times its
  gain at 2.44 GHz, after a cubic compression with the LNA's IIP3;
- the balun, its gain after a cubic with its IIP3;
- the mixer, pi/2 times its DC gain times the sign of the LO times a cubic with
  its IIP3, then the IF pole. Switching by the sign gives 2/pi of the RF at the
  IF, so the model's conversion gain at 10 MHz equals the measured one;
- supply coupling, the supply-to-IF transfer times vdda less its mean over
  1 us;
- the IF clamp, which forces the differential output to zero while if_en is low.

The cubic of a block with peak input IIP3 A is x - 4x^3/(3A^2), which loses
gain as 1 - a^2/A^2 at a peak amplitude a. Beyond a = A/2 it is held flat at
A/3, so the output saturates cleanly instead of folding back. Gains scale with
the square root of each block's current during wake-up.

Wake-up
-------

While bias_en is high each block's current starts after its own delay and then
settles with its own time constant, both counted from the release. The LNA
uses one time constant while fast is high and a slower one (its gate bias
resistor into Cdc, 0.3 us) once fast has fallen. While bias_en is low every
current decays with the sleep time constant. The IF common mode is vdda less
the mixer's load drop times its current, and bias_error_pct is the worst
block's current error against its final value.

Parameters from block runs
--------------------------

The model bench (``benches/model/run.py``, command bench ``model`` in
``signoff/kotrx.toml``) makes every parameter at the corner it runs. It includes
the corner's header and cells from signoff, so all five leaves are their
extracted layouts and the control cells the kit's extracted layouts. Each
block is loaded by its real next stage and fed by the real reference.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``lna.sp``
     - Port, Cdc and coils, LNA loaded by the balun
     - Gain at 2.44 GHz, f0 and Q from the peak and half-power points of an
       .ac sweep, IIP3 from the gain lost at -16 dBm against -40 dBm (single
       tone transients of 12 ns, read over the last ten RF periods), LNA output
       noise and its source part (.noise)
   * - ``balun.sp``
     - Balun driven at lna_out, loaded by the mixer, quad at a DC state
     - Gain (.ac), IIP3 (0.2 V against 10 mV peak), IF pole (test current at
       the quad's common sources), supply-to-IF at 1 MHz (worse quad state),
       noise after the LNA (.noise at the IF, the mixer's devices raised by
       pi^2/8 and referred to lna_out)
   * - ``mixer.sp``
     - Mixer driven differentially at the balun's outputs, LO 2.430 GHz
       through the LO buffer
     - Conversion gain at 10 MHz and IIP3 (0.3 V against 10 mV peak
       differential), each drive a 120 ns transient read over one IF period
       from 20 ns; the large drive runs from a copy of the deck
   * - ``wake.sp``
     - Reference released at 0.1 us with every block attached, fast for
       16 cycles, LO static, IF clamped
     - Delay and time constant of each block's current, fitted at its last
       50 % and 1 % errors, the sleep time constant, the mixer's load drop

The six transistor runs (the four decks, the mixer's copy at the large drive and
the chain) go side by side, two at a time and the longest first, one ngspice
thread each, before the model is fitted.
The noise figure is the Friis sum at lna_out, (LNA noise + noise after the
LNA) / source noise. The bench then compiles the model with these values,
runs it on the chain's case (2.440 GHz at -40 dBm, LO 2.430 GHz), and prints
gain_error_db against a chain transient that it runs itself on the same cells.
The chain deck is ``benches/chain.sp`` with the corner's cells in place of the
schematics, run with ``open_only`` set so that it leaves out the clamp row's run
with the IF clamped, and both gains come from the same Fourier measurement, one
IF period from 20 ns.

Records from the model
----------------------

Longer records run on the model in the same bench, at every corner:

- the compression curve from -40 to -5 dBm, with the input 1 dB compression
  point (p1db_dbm, rows input_compression at every corner and
  input_compression_ss_cold);
- the conversion gain over 2.402 to 2.480 GHz (band_gain_min_db and
  band_gain_max_db);
- the IF response from 5 to 300 MHz (if_bw_mhz);
- a two-tone IIP3 at 2.440 and 2.445 GHz (iip3_dbm), the iip3 bench's case.

Their curves are left in the run folder (compression.csv, band.csv,
if_response.csv) for the datasheet plots. The model's runs use the transistor
runs' windows: one IF period from 20 ns, and at each offset of the IF response
its shortest whole-period window (200 ns at 5 MHz, 100 ns above). The two-tone
run alone keeps its 200 ns window from 150 ns: the model's products settle more
slowly than the transistors', and from 20 ns its IIP3 reads up to 0.5 dB high
at ss_hot (the model's two-tone records of the CI run on dfbba52).

The input_compression row holds the model's compression point at -26.6 dBm or
above. A front end that is exactly cubic compresses 9.6 dB below its IIP3, so
this is the compression point that the specification's -17 dBm IIP3 allows.
The planted fault ``lna_mirror_per_finger`` (the LNA's bias mirror entered as
20 um a finger, 80 um in all) runs the LNA at four times its current. It
patches the reference's schematic and its layout script (build ``make netlist
layout``), so the extracted reference carries it. In CI's sign-off run on a
fresh clone of commit dfbba52 it moved the compression point to -26.91 dBm at
tt (from -24.21), -27.59 at ss_cold (from -23.82), -25.20 at ss_hot (from
-22.07) and -26.71 at ff_hot (from -24.87), so the row fails at tt, ss_cold and
ff_hot. The LNA's gain at 2.44 GHz rose from 9.0 to 12.5 at tt in the fault's
block run. Since commit ffc55da the fault is aimed at the row
input_compression_ss_cold, the same figure and limit at ss_cold alone, so the
sign-off reruns the model bench at one corner instead of four (note Run time).
In CI's sign-off run on a fresh clone of commit 0ee013c it moved the
compression point at ss_cold to -27.59 dBm (-23.81 without it), 0.99 dB below
the row, with the LNA's gain at 11.6 against 7.4 without it (ss_cold block
runs).

Limits of the model
-------------------

The figures below come from the model bench block runs of the sign-off run on
commit e9f0004 (extracted LNA, balun and mixer), except the IIP3 comparison,
which comes from ``signoff sim signoff/kotrx.toml`` of every bench on commit
e27ae54 (all five leaves extracted).

- The LNA expands rather than compresses at the large drive at every corner
  (its gain rises by about 1.8 dB at -16 dBm at tt), so it has no finite IIP3
  and is modelled as linear. The balun and mixer set the model's compression.
- Each IIP3 comes from single-tone compression, which assumes a pure cubic.
  The model's two-tone IIP3 is therefore not a check of the transistors; it
  reads 1.6 to 2.5 dB lower than the iip3 bench at tt, ss_cold and ss_hot.
- Noise is white and referred to the port. The folding of mixer noise is the
  same pi^2/8 estimate as the noise bench, not a periodic analysis.
- Supply coupling has no mismatch. The supply_rejection row is judged on the
  transistors with eight fixed-seed samples.
- The LNA's time constant after fast falls is the plan's estimate, not a run.
