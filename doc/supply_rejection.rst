Supply rejection over 100 seeds
===============================

The specification holds the vdda-to-differential-IF transfer at 1 MHz to
-40 dB at every corner, and the sign-off judges it on eight fixed-seed mismatch
samples. The project's design target is -46 dB for the worst of those eight
at every corner, and 100 seeds run at tt and at ss_cold, the worst corner of the
eight-sample row, with ``make psrr-seeds``. Every leaf is simulated from its
extracted layout and the control buffers from the kit's own layouts. Each
figure is the worse of the quad's two DC states.

Results
-------

Runs of ``make psrr-seeds`` on the circuits of commit 5f20946, 2026-12-24,
after the current budget cut the mixer and the LO buffer (note Current budget).
The eight sign-off seeds are again the first eight of the hundred, and their
worst equals CI's eight-sample figure on the same commit at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 100
     - Median
     - Standard deviation
     - Seeds above -46 dB
     - Seeds above -40 dB
     - Worst of the first eight seeds
   * - tt
     - -48.7 dB (seed 93)
     - -53.8 dB
     - 2.6 dB
     - 0
     - 0
     - -51.3 dB (seed 2)
   * - ss_cold
     - -46.8 dB (seed 93)
     - -51.5 dB
     - 3.2 dB
     - 0
     - 0
     - -47.2 dB (seed 2)

No seed of the two hundred reaches -46 dB, and the current budget's design
target of -45 dB for the worst of eight holds at every corner in CI (worst
-46.25 dB, at ss_hot). The same runs with the 40 um quad of the first cut
(commit 8f07791) gave -48.4 and -46.1 dB for the worst of 100 at tt and
ss_cold. Which device sets the tail was not traced. The worst corner of the
eight-sample row is now ss_hot (-46.25 dB against -47.21 at ss_cold), and the
hundred seeds were not run there, because the target runs tt and ss_cold.

Before the current budget
-------------------------

Runs of ``signoff sim signoff/kotrx.toml psrr --corner CORNER --samples 100`` on
commit e27ae54, 2026-12-23, extracted leaves. The eight sign-off seeds are the
first eight of the hundred.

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
     - -47.1 dB (seed 61)
     - -53.2 dB
     - 2.9 dB
     - 0
     - 0
     - -48.0 dB (seed 6)
   * - ss_cold
     - -45.5 dB (seed 61)
     - -50.5 dB
     - 3.2 dB
     - 1
     - 0
     - -46.1 dB (seed 6)

No seed misses the specification's -40 dB. The eight-sample row reads
-46.8 dB at ss_hot and -49.8 dB at ff_hot (``signoff sim signoff/kotrx.toml``
of every bench on the same commit), so the design target of -46 dB for the
worst of the eight is met at every corner and is off the pending list. The
margin is thin: at ss_cold the worst of the eight is 0.1 dB inside the target,
and one seed of the hundred (seed 61, -45.5 dB) lies outside it. CI's sign-off
run on commit 0ee013c (same leaves, psrr bench unchanged) confirms the worst of
the eight at every corner: -47.99 dB at tt, -46.11 at ss_cold, -46.75 at ss_hot
and -49.85 at ff_hot.

On commit cc87827 the same runs gave -45.9 dB at tt and -43.6 dB at ss_cold for
the worst of 100, with 15 seeds above -46 dB at ss_cold. Between the two, the
mixer's bias loop was recompensated (MI 4/2 um, 3.6 pF on rep_d, MS 48 um), the
quad became low VT with 1.0 kohm loads, the LO buffer was resized, and the
reference and LO buffer were drawn. Which of these moved the tail has not
been traced, and seeds land on other devices once the netlists change.

How it got there
----------------

The first run of 100 seeds at ss_cold, after the mixer's input coupling had
been shortened, found five seeds above -40 dB and a worst of -35.9 dB. Three
changes, each traced to its cause on a single seed, brought it to -43.6 dB on
commit cc87827. Each is described in the design notes.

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
     - -43.6 dB (cc87827)
   * - The loop, quad, LO buffer and drawn leaves of e27ae54, as above
     - -45.5 dB

The middle two rows were run on a trial netlist of the mixer with the leaves
before it drawn and extracted; the last two are the drawn mixer.

What was left on cc87827
------------------------

On seed 1 at ss_cold two paths remained. The balun's two halves divide the
supply ripple unequally at their outputs (0.46 and 0.82 dB below vdda, a
differential of -27 dB). Holding the balun outputs still in the
bench takes the IF figure from -43.6 to -47.7 dB. The mixer's Gm bias node rf_b
carries the ripple at -19 dB, and the pair's mismatch turns that common-mode
drive into differential current. Widening the PMOS mirrors of the bias loop
2.5 times did not move rf_b, and its source was not found. These paths were
not traced again on e27ae54.
