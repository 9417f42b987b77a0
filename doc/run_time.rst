Run time
========

CI runs ``make check``: the tests, then ``signoff run`` on each configuration in
``signoff/``. The sign-off speed work (commits ffc55da to 0ee013c) shortened
every transient to the window that its figure needs, gave each circuit state one
run, ran the model bench's transistor decks side by side and aimed the
LNA-mirror fault at a row of its own at one corner. No row, corner, fault,
tolerance or integration method changed, and the leaves are the same: the built
netlists and layouts of 0ee013c equal those of dfbba52 but for paths and time
stamps.

Before and after
----------------

Both runs are ``time bash .ci/run`` on a fresh clone with an empty HOME, on the
same 8-core machine, and both end SIGNOFF PASS on both configurations.

.. list-table::
   :header-rows: 1

   * - Step
     - dfbba52 (before)
     - 0ee013c (after)
   * - Whole ``.ci/run``, wall
     - 38 min 28 s
     - 11 min 19 s
   * - Whole ``.ci/run``, CPU (user and system)
     - 166 min
     - 65.3 min (64.3 user, 1.0 system)
   * - kotrx, spec (every bench at its corners)
     - 991 s
     - 481 s
   * - kotrx, faults (three planted faults)
     - 1,238 s
     - 159 s
   * - kotrx_core, DRC, LVS, pex, 4 rows and its fault
     - 67 s
     - 28 s

Wall time of one corner of each bench in the spec step, from the run folders of
the same two runs (start of the command to the end of its log). Each bench but
the model runs one ngspice thread, so its wall time is about its CPU time; the
model bench runs two at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - dfbba52, a corner
     - 0ee013c, a corner
     - 0ee013c, all corners
   * - wake
     - 237 to 266 s
     - 262 to 272 s
     - 1,066 s
   * - model
     - 545 to 582 s
     - 208 to 218 s (two threads)
     - 854 s
   * - chain
     - 165 to 190 s
     - 132 to 143 s (with the clamped run)
     - 550 s
   * - clamp
     - 397 to 420 s
     - now in chain
     -
   * - loops
     - 175 to 191 s
     - 103 to 114 s
     - 432 s
   * - iip3 (tt and the slow corners)
     - 208 to 220 s
     - 116 to 122 s
     - 357 s
   * - psrr (8 samples a corner)
     - 2 to 4 s a sample
     - 2 to 3 s a sample
     - 73 s
   * - flow, seq (no corners)
     - 77 s, 10 s
     - 63 s, 10 s
     - 73 s
   * - noise, s11, ifbw, startup, stability
     - under 20 s
     - under 10 s
     - 53 s
   * - lo_swing (kotrx_core)
     - 36 to 51 s
     - 16 to 18 s
     - 69 s

The three slowest benches after the change are wake (1,066 s over four corners),
model (854 s of wall time, with two decks at a time) and chain (550 s). The
fault lna_mirror_per_finger now reruns the model bench at ss_cold alone, 158 s
of the faults step, where it reran it at four corners, two at a time, in 1,237 s.

What changed
------------

- **Windows.** The RF (2.440 GHz), the LO (2.430 GHz) and the IF (10 MHz) all
  have whole periods in 100 ns, so every figure of the chain, the clamp and the
  model bench's mixer is read over one IF period from 20 ns after the operating
  point (before: two periods from 100 ns of a 300 ns run). The two-tone run keeps
  its 200 ns window, from 20 ns (before: 150 ns). The loop bench's steps come at
  20 ns (mixer) and 220 ns (LO buffer), and its transient ends at 300 ns (before:
  100, 300 and 500 ns). The wake bench reads its final values 81 to 181 ns
  after ready and lets en fall just after (before: 0.7 us after ready), and still
  reads the sleep current 4.1 us after bias_en falls. The LO buffer alone is read
  over 20 to 30 ns (before: 50 to 60 ns). The model bench's LNA block runs end
  at 12 ns (before: 20 ns), still read over their last ten RF periods. The
  model's own runs use the transistor windows, and the IF response each
  offset's shortest whole-period window; its two-tone run keeps 150 ns, because
  the model's products settle more slowly than the transistors' (0.5 dB from
  20 ns at ss_hot).
- **One run for each circuit state.** The chain's run already holds the clamp's
  open state, so the chain bench runs once more with if_en low and prints
  clamp_db; the clamp bench and its two 300 ns runs are gone. The model bench's
  own chain run leaves the clamped run out.
- **Model bench side by side.** Its six transistor decks (LNA, balun, mixer at
  each drive, wake, chain) run two at a time, longest first, one ngspice thread
  each, then the model. Six at a time was tried first (commit 2d68214): CI took
  12 min 13 s and 78.8 CPU-minutes, over the 75 of the plan, because signoff
  counts the bench as one core while four corners of it ran among seven other
  benches, up to about thirty ngspice processes on eight cores, and the wake bench
  beside them took 350 to 370 s a corner instead of 262 to 272 s.
- **Faults.** lna_mirror_per_finger is aimed at the row
  input_compression_ss_cold, the model's compression point at ss_cold alone,
  where the fault moves it furthest (-27.59 dBm in both CI runs, 0.99 dB below
  the row). input_compression still holds the figure at every corner.

The settling times were read before any bench changed, at all four corners.
From the waveforms of the CI run on dfbba52: from 15 ns the chain's gain is
within 0.001 dB, the clamp's rejection within 0.01 dB and the model bench's
mixer gain within 0.002 dB of their 100 to 300 ns values. From 10 ns the
two-tone IIP3 reads 0.04, 0.30 and 0.64 dB low at tt, ss_cold and ss_hot, and
from 20 ns 0.01, 0.03 and 0.05 dB low, so its window starts at 20 ns. From a
300 ns run of the chain deck of c5c4324 that also wrote the LO and the quad's
common sources: the LO swing and the common source over any 40 ns window from
20 ns on are within 1.2 mV of their 260 to 300 ns values, and the power over
20 to 120 ns within 0.004 %. From 500 ns runs of the loop bench's steps on
c5c4324: the LO buffer's tail is within 0.03 % of its 140 ns value 50 ns after
its step; the mixer's step, 0.07 % short of its final value 140 ns after it at
ss_hot, keeps its read-out 140 to 190 ns after the step. From the wake bench's
waveforms on c5c4324 at tt: every bias and the IF common mode are within 1e-7
of their 4.1 to 4.2 us values from 56 ns after ready. From the model bench's
LNA runs of the CI run on dfbba52: read from 8 ns, the small drive is within
0.002 dB and the large one within 0.03 dB of its reading from 15.9 ns, and the
LNA's IIP3 stays unbounded (it expands) either way. From 60 ns runs of lo_swing
on ffc55da: the LO buffer's swing and the common source over 20 to 30 ns are
within 0.1 mV of their 50 to 60 ns values.

Figures before and after
------------------------

Every figure of each changed bench at every corner that it runs, before from the
CI run on dfbba52 and after from the CI run on 0ee013c, as ``before / after``.
The tolerances are the sign-off speed work's: 0.05 dB for gains, 0.5 dB for the
clamp, 0.1 dB for the noise estimate, 0.2 dB for IIP3 and compression, 5 mV for
the LO swing and the quad's common source, 1 % for power and currents and 0.2 dB
for loop peaking; figures without one are marked so. No figure moved by more than
its tolerance, so no bench kept its longer window. The largest moves against a
tolerance are the model's lowest band gain at tt (-0.020 dB of 0.05), the
model's gain and gain error at ss_hot (-0.013 dB of 0.05), IIP3 at ss_hot
(-0.049 dB of 0.2) and the quad's common source at ff_hot (-1.2 mV of 5, now the
lowest point over a whole IF period). The LO buffer's overshoot at
ss_hot, where its step response has none, reads 0.19 % instead of 0.14 % over
the shorter after-window.

.. list-table::
   :header-rows: 1
   :widths: 10 26 12 13 13 13 13

   * - Bench
     - Figure
     - Tolerance
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain
     - gain (dB)
     - 0.05 dB
     - 25.083 / 25.083
     - 23.985 / 23.985
     - 22.322 / 22.322
     - 25.366 / 25.366
   * - chain
     - power (mW)
     - 1 %
     - 13.088 / 13.088
     - 9.667 / 9.667
     - 10.462 / 10.462
     - 18.585 / 18.585
   * - chain
     - LO swing (V)
     - 5 mV
     - 0.5651 / 0.5652
     - 0.6281 / 0.6282
     - 0.5592 / 0.5593
     - 0.5039 / 0.5040
   * - chain
     - quad common source (V)
     - 5 mV
     - 0.8060 / 0.8051
     - 0.5359 / 0.5358
     - 0.6235 / 0.6234
     - 1.0804 / 1.0792
   * - chain
     - clamp (dB)
     - 0.5 dB
     - 42.94 / 42.94
     - 36.86 / 36.85
     - 39.53 / 39.53
     - 44.25 / 44.25
   * - iip3
     - IIP3 (dBm)
     - 0.2 dB
     - -13.857 / -13.864
     - -12.601 / -12.635
     - -11.833 / -11.882
     -
   * - loops
     - mixer loop peaking (dB)
     - 0.2 dB
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
   * - loops
     - LO buffer loop peaking (dB)
     - 0.2 dB
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
   * - loops
     - reference peaking (dB)
     - 0.2 dB
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
     - 0.00 / 0.00
   * - loops
     - reference loop gain T
     - none given
     - 0.654 / 0.654
     - 0.622 / 0.622
     - 0.658 / 0.658
     - 0.683 / 0.683
   * - loops
     - mixer overshoot (%)
     - none given
     - 0.008 / 0.008
     - 0.011 / 0.011
     - 0.038 / 0.038
     - 0.000 / 0.000
   * - loops
     - LO buffer overshoot (%)
     - none given
     - 3.09 / 3.09
     - 1.00 / 1.00
     - 0.14 / 0.19
     - 5.75 / 5.75
   * - wake
     - ready (us)
     - none given
     - 1.6911 / 1.6911
     - 1.6912 / 1.6912
     - 1.6912 / 1.6912
     - 1.6910 / 1.6910
   * - wake
     - bias error at ready (%)
     - none given
     - 0.0035 / 0.0035
     - 0.0044 / 0.0044
     - 0.0045 / 0.0045
     - 0.0020 / 0.0020
   * - wake
     - IF common-mode error (mV)
     - none given
     - 0.00045 / 0.00045
     - 0.00025 / 0.00025
     - 0.00060 / 0.00060
     - 0.00069 / 0.00069
   * - wake
     - sleep current (uA)
     - 1 %
     - 0.718 / 0.717
     - 0.555 / 0.555
     - 0.855 / 0.854
     - 0.942 / 0.942
   * - wake
     - current before reset (uA)
     - 1 %
     - 0.339 / 0.339
     - 0.308 / 0.308
     - 0.550 / 0.550
     - 0.979 / 0.979
   * - wake
     - clamp lead (ns)
     - none given
     - 62.5 / 62.5
     - 62.5 / 62.5
     - 62.5 / 62.5
     - 62.5 / 62.5
   * - model
     - chain gain (dB)
     - 0.05 dB
     - 25.083 / 25.083
     - 23.985 / 23.985
     - 22.322 / 22.322
     - 25.366 / 25.366
   * - model
     - model gain (dB)
     - 0.05 dB
     - 25.147 / 25.138
     - 24.046 / 24.035
     - 22.385 / 22.372
     - 25.442 / 25.435
   * - model
     - model gain error (dB)
     - 0.05 dB
     - 0.064 / 0.055
     - 0.062 / 0.050
     - 0.063 / 0.050
     - 0.077 / 0.069
   * - model
     - input compression (dBm)
     - 0.2 dB
     - -24.21 / -24.20
     - -23.82 / -23.81
     - -22.07 / -22.06
     - -24.87 / -24.86
   * - model
     - band gain, lowest (dB)
     - 0.05 dB
     - 25.089 / 25.069
     - 23.976 / 23.964
     - 22.314 / 22.302
     - 25.341 / 25.323
   * - model
     - IF bandwidth (MHz)
     - none given
     - 69.9 / 69.8
     - 60.8 / 60.7
     - 58.2 / 58.1
     - 82.1 / 82.1
   * - model
     - noise estimate (dB)
     - 0.1 dB
     - 6.65 / 6.65
     - 8.17 / 8.17
     - 8.55 / 8.55
     - 5.57 / 5.57
   * - model
     - two-tone IIP3 (dBm)
     - 0.2 dB
     - -15.45 / -15.45
     - -15.12 / -15.12
     - -13.61 / -13.61
     - -15.97 / -15.97
   * - lo_swing
     - LO swing, LO buffer alone (V)
     - 5 mV
     - 0.5649 / 0.5649
     - 0.6421 / 0.6421
     - 0.5619 / 0.5619
     - 0.4824 / 0.4824
   * - lo_swing
     - quad common source (V)
     - 5 mV
     - 0.8158 / 0.8158
     - 0.5327 / 0.5327
     - 0.6298 / 0.6297
     - 1.1105 / 1.1104

What was not redone
-------------------

- The crossings (note Crossings) and the 100-seed supply rejection (note Supply
  rejection over 100 seeds) were run with the benches before this change; their
  benches other than chain and clamp are unchanged, and ``benches/crossings.toml``
  now reads the clamp from the chain bench like the sign-off.
- The schematic column of the README's table came from ``--schematic`` runs on
  e27ae54 with the longer windows (since replaced, see below).

After the current budget
------------------------

The current budget (note Current budget) cut the LO buffer and the mixer, moved
the IF pole (55.2 MHz at ss_hot, was 58.0) and slowed the LO buffer's loop, so
the comparison was run again. Short is CI's sign-off run on commit 5f20946, long
is a scratch copy of each bench with the windows of before the speed work, run
on the same commit with ``signoff sim`` at every corner that the bench runs:
chain over 100 to 300 ns, the two-tone run from 150 ns, lo_swing over 50 to
60 ns, the loop steps at 100 and 300 ns in 500 ns, the wake bench's final values
0.7 us after ready, and the model bench with every window from 100 ns and its
LNA runs to 20 ns.

Every figure with a tolerance is within it. The largest moves are IIP3 at
ss_hot (-12.634 short, -12.613 long, 0.021 dB of 0.2), the model's gain error at
ff_hot (0.0511 short, 0.0557 long, 0.005 dB of 0.05) and the model's compression
point at ff_hot (0.015 dB of 0.2). Gain, clamp, power, the block currents, the LO
swing and the quad's common source agree to 0.001 dB, 0.01 % or 0.05 mV. The
wake figures agree to 2 % of themselves (the bias error at ss_hot reads
0.00207 % short and 0.00211 % long, against a 2 % row), and both sleep readings
to 0.3 %.

One printed figure without a tolerance reads differently. The LO buffer's step
overshoot is 0.20 %, 0.35 %, 1.21 % and 0.04 % at tt, ss_cold, ss_hot and
ff_hot over the short after-window (50 to 80 ns after the step) and 0 at every
corner over the long one (150 to 200 ns after it). The LO buffer's tail now
settles more slowly, and the short window reads a tail still rising as
overshoot. Its peaking row, from the AC run, is 0 at every corner either way.
The short window stays, so the printed overshoot is an upper bound.

CI on commit 5f20946 took 15 min 52 s and 96 CPU-minutes (94.9 user, 1.2
system), against 11 min 19 s and 65.3 on 0ee013c. The plan's 30 minutes hold,
the 75 CPU-minutes of the speed work do not. Most of the rise is the machine
on the day: the unchanged two-tone deck of 6b3720a took 146 s alone at tt on
2026-12-24, where under CI's load on 2026-12-23 it took 116 to 122 s. The same
deck on the current budget takes 168 s alone, because the leaves carry more
devices and the LO buffer and mixer settle differently, and the 0 V ammeters
added another 14 % until only the chain bench kept them (note Design notes).
The fault step grew from 159 to 211 s with reference_resistor_short, which
reruns the chain at tt. A last CI run on commit 5807195, whose circuits and
benches equal those of 5f20946, ended SIGNOFF PASS on both configurations with
every figure identical, in 17 min 18 s and 104 CPU-minutes.
