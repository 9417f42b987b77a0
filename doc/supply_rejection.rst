Supply rejection over 100 seeds
===============================

The specification holds the vdda-to-differential-IF transfer at 1 MHz to
-40 dB at every corner, and the sign-off judges it on eight fixed-seed mismatch
samples. We set ourselves a design target of -46 dB for the worst of those eight
at every corner, and run 100 seeds at tt and at ss_cold, the worst corner of the
eight-sample row, with ``make psrr-seeds``. The LNA, balun and mixer are
simulated from their extracted layouts, the reference and the LO buffer from
their schematics. Each figure is the worse of the quad's two DC states.

Results
-------

Runs of ``signoff sim signoff/kotrx.toml psrr --corner CORNER --samples 100`` on
commit cc87827, 2026-12-23, extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 100
     - Median
     - Standard deviation
     - Seeds above -46 dB
     - Seeds above -40 dB
     - Worst of the eight sign-off seeds
   * - tt
     - -45.9 dB
     - -52.0 dB
     - 2.7 dB
     - 1
     - 0
     - -45.9 dB (seed 1)
   * - ss_cold
     - -43.6 dB
     - -49.1 dB
     - 3.3 dB
     - 15
     - 0
     - -43.6 dB (seed 1)

No seed misses the specification's -40 dB. The design target is missed: at
ss_cold 15 of 100 seeds lie above -46 dB, and seed 1, which the sign-off uses,
is the worst of all. The eight-sample row at the other corners reads -45.5 dB at
ss_hot and -48.0 dB at ff_hot (sign-off run of the same commit).

How it got there
----------------

The first run of 100 seeds at ss_cold, after the mixer's input coupling had
been shortened, found five seeds above -40 dB and a worst of -35.9 dB. Three
changes, each traced to its cause on a single seed, brought it to the figures
above. Each is described in the design notes.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst of 100 at ss_cold
   * - Input coupling 1.6 ns, degeneration 76 ohm (first run of 100)
     - -35.9 dB, 5 seeds above -40 dB
   * - Transconductor 32/0.25 um, quad 60 um
     - -36.5 dB, 1 seed above -40 dB
   * - VGS/R loop switch MS 16 um and amplifier MI 8 um (headroom at ss_cold)
     - -42.6 dB
   * - MS 8 um, MI back to 4 um and CR 26 x 19 um, for phase margin
     - -43.6 dB

The middle two rows were run on a trial netlist of the mixer with the leaves
before it drawn and extracted; the last is the drawn mixer.

What is left
------------

On seed 1 at ss_cold two paths remain, and we have not closed them. The balun's
two halves divide the supply ripple unequally at their outputs (0.46 and 0.82 dB
below vdda, a differential of -27 dB). Holding the balun outputs still in the
bench takes the IF figure from -43.6 to -47.7 dB. The mixer's Gm bias node rf_b
carries the ripple at -19 dB, and the pair's mismatch turns that common-mode
drive into differential current. Widening the PMOS mirrors of the bias loop
2.5 times did not move rf_b, so its source is still to be found. The target
stays on the pending list.
