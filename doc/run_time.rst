Run time
========

CI runs ``make check``: the tests, then ``signoff run`` on each configuration in
``signoff/``. On a fresh clone of commit dfbba52 with an empty HOME, ``time bash
.ci/run`` on 8 cores took 38 min 28 s of wall time and 166 CPU-minutes, and
ended SIGNOFF PASS on both configurations.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - kotrx, spec (28 rows, every bench at its corners)
     - 991 s
   * - kotrx, faults (three planted faults, each rerunning its row)
     - 1,238 s
   * - kotrx_core, DRC, LVS, pex, 4 rows and its fault
     - about 100 s

Wall time of one corner of each bench in the spec step of the same run, from
the run folders (start of the command to the end of its log):

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time a corner
   * - model
     - 545 to 582 s
   * - clamp
     - 397 to 420 s
   * - wake
     - 237 to 266 s
   * - iip3
     - 208 to 220 s
   * - loops
     - 175 to 191 s
   * - chain
     - 165 to 190 s
   * - flow, seq (no corners)
     - 77 s, 10 s
   * - psrr, noise, s11, ifbw, startup, stability
     - under 5 s

The fault lna_mirror_per_finger reruns the model bench at all four corners,
which is most of the faults step.
