Schematics
==========

The five leaves (kotrx_bias, kotrx_lna, kotrx_balun, kotrx_mixer and
kotrx_lobuf) are xschem schematics drawn as wired circuits. Each sheet reads
in signal-flow order, with vdda along the top, vss along the bottom, inputs at
the left and outputs at the right. Differential halves are mirror images about
a vertical axis, and every group of parallel res_high_po strips or split MIMs
is drawn side by side and wired in parallel. A short note beside a device gives
the reason for its size, taken from the architecture and the design notes.

Drawing conventions
-------------------

- Devices are joined by wires. A label stands only for a port, for a bias or
  control line that fans out across the sheet (ib, pd, pd_b, nbias, pbias,
  ref_p, rf_b, if_en, if_enb, lop, lon), or for vss and vdda at a body
  terminal and at the two cascode-gate MIMs of kotrx_lna.
- A body that sits on its own source net is tied to the source with a short
  wire.
- Every inner net keeps its name on a wire label. The benches probe inner nets
  (xlobuf.top, xmixer.cs_p, xmixer.cs_n, xbias.rs), and the drawn cells are
  compared by LVS against these netlists.
- A crossing without a junction dot joins nothing. The crossings are the
  sources of the four K units over nbias in kotrx_bias, rep_g over en_s in both
  VGS/R loops, tail_g over the return of RG in kotrx_mixer, and one output over
  the opposite half in kotrx_balun, kotrx_lobuf and kotrx_mixer. In
  kotrx_mixer the drain of Q2 also crosses ifn.
- The negative RF and LO inputs of the mixer and the LO buffer (rfn, lo_n)
  enter from the right so that the halves stay mirror images.

Where the old sheets quoted a figure that the design notes have since changed,
the note beside the device takes the figure of the design notes (quad width
60 um, input coupling 1.6 ns with RBP) or drops it (the mixer's degeneration).

Symbols
-------

Each leaf has a symbol kotrx_<leaf>.sym beside its schematic. When a symbol
exists, xschem takes the .subckt pin order from it, so the pin order of each
symbol is the order below and must not be changed. The netlist rule in the
Makefile depends on the .sch only, so after a change to a .sym alone the
netlist must be rebuilt (make clean, or touch the .sch).

.. list-table::
   :header-rows: 1

   * - Cell
     - .subckt pins, in order
   * - kotrx_bias
     - vdda vss pd ib_lna ib_balun ib_mixer ib_lobuf
   * - kotrx_lna
     - vdda vss gate source out fast ib
   * - kotrx_balun
     - vdda vss in outp outn ib
   * - kotrx_mixer
     - vdda vss rfp rfn lop lon ifp ifn if_en ib
   * - kotrx_lobuf
     - vdda vss lo_p lo_n lop lon ib

Equivalence with the netlists before the redraw
-----------------------------------------------

``scripts/compare_schematics [REVISION]`` netlists the five leaves of a git
revision (by default 8568a67, the last commit before the redraw) and of the
work tree with the same xschem command as the Makefile. For each cell it then

- runs ``netgen -batch lvs`` with the kit's sky130A_setup.tcl, schematic
  against schematic,
- compares the two .subckt lines,
- diffs the sorted device lines, with continuation lines joined.

A cell passes only if netgen reports that the circuits match uniquely, with no
property error and no altered pin list, and both text comparisons are equal.
The script exits non-zero on any failure, including a missing tool or an empty
netlist, and leaves its logs in build/schematic_compare. ``make
schematic-compare`` runs it with an optional ``REVISION=``. It is not part of
CI.

``make schematic-compare`` was run on commit 0d75601 against 8568a67. Every
figure is from the xschem netlists, none from layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - netgen
     - .subckt line
     - Device lines
   * - kotrx_bias
     - circuits match uniquely
     - same
     - 24, same
   * - kotrx_lna
     - circuits match uniquely
     - same
     - 21, same
   * - kotrx_balun
     - circuits match uniquely
     - same
     - 34, same
   * - kotrx_mixer
     - circuits match uniquely
     - same
     - 41, same
   * - kotrx_lobuf
     - circuits match uniquely
     - same
     - 34, same

What netgen does not see
------------------------

The kit's setup makes netgen merge parallel devices, permute symmetric
terminals and drop several properties. On its own it would pass these changes,
which the text diff of the device lines catches:

- instance names and inner net names, because netgen matches by topology,
- nf, mult and the MOS diffusion parameters, and MF of the MIMs,
- the split of a parallel group, because strips are merged with their widths
  added and MIMs with their areas added (ten 5.73 um strips match a single
  57.3 um resistor of the same length),
- a swap of source and drain, or of the two ends of a resistor.

Neither check reads the notes beside the devices, the wiring geometry or the
symbol graphics. Readability was judged by eye on sheets rendered from the
schematics, and those images are not kept.

Layout against the new netlists
-------------------------------

With the netlists of commit 0d75601, ``make all`` followed by ``signoff run
signoff/kotrx_core.toml --only drc,lvs`` passed LVS for kotrx_lna (21 devices,
7 ports), kotrx_balun (34, 6), kotrx_mixer (41, 10) and kotrx_core (96, 14),
and DRC for the same four cells. The rest of that configuration was not run.
