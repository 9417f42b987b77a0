# kotrx

kotrx is a 2.4 GHz receive front end for a Bluetooth LE radio, built as a hard
macro on SKY130 from a 1.8 V analog supply. It converts 2.402 to 2.480 GHz at a
50 ohm antenna port to a differential low IF with more than 18 dB of conversion
voltage gain, and it sleeps between connection events under a small wake-up
sequencer. The input match is an inductively degenerated cascode, with the loss
of the Q = 5 gate coil counted as part of the 50 ohm.

```
          Cdc   Lg (Q 5)                                     lo_p lo_n (LO, DC coupled)
 rf_in --||--UUU--+                                                |    |
                  |  +----------- kotrx_core -----------------+  +-+----+------+
                  +--| kotrx_lna --> kotrx_balun ==> kotrx_mixer =|=>| if_p if_n  |
        Ls (Q 5) ----| cascode CS    CG/CS          Gilbert, clamp|  | kotrx_lobuf|
        Ld (Q 5) ----| out                                        |<-| CML        |
                     +-------^-----------^-----------^-------^----+  +-----^------+
                             +-----------+--- kotrx_bias (beta multiplier)-+
                                    ^ pd (vdda side)   ^ fast   ^ if_en
   clk_ref rst_n en --> kotrx_seq (SystemVerilog, vddd) -- bias_en fast if_en --> ready
```

## Results

The datasheet (`doc/datasheet.md`) gives the electrical characteristics, the
wake-up timing, the area and the curves. The table below is the sign-off, row by
row.

The LNA, balun and mixer are drawn, and every bench simulates them from their
extracted layouts (Magic, capacitance only). The reference, LO buffer, control
buffers and sequencer are not drawn and stay schematics, so `signoff` labels
every row whose bench holds them "on the schematic"; only the stability row,
whose bench holds the LNA alone, is wholly extracted.

Figures come from the sign-off run (`signoff run signoff/kotrx.toml`) on commit
e9f0004 on 2026-12-23. The model rows come from the real-number model with its
parameters from block runs at the corner (note Real-number model in `doc/`), and
the sequencer rows from Icarus and the OpenROAD flow, which have no corner. The
schematic column repeats each analog row at its worst extracted corner from
`signoff sim signoff/kotrx.toml BENCH --corner CORNER --schematic` on commit
cc87827, whose circuits are the same. Active power away from tt is not judged
and comes from the chain runs of the same sign-off run. Rows marked own are the
project's, the others are the specification's.

| Row | Bench figure | Limit | tt | ss_cold | ss_hot | ff_hot | Schematic at the worst corner (cc87827) | State |
|---|---|---|---|---|---|---|---|---|
| function_tt | chain.gain_db | >= 18 dB, tt | 25.44 | | | | 25.81 | met |
| gain | chain.gain_db | >= 18 dB | 25.44 | 24.51 | 22.86 | 25.44 | 24.16 (ss_hot) | met |
| active_power | chain.power_mw | <= 20 mW, tt | 10.79 | 7.50 | 8.55 | 16.35 | 10.75 (tt) | met |
| noise_figure | noise.nf_dsb_db (estimate) | <= 10 dB | 6.33 | 7.82 | 8.22 | 5.29 | 7.67 (ss_hot) | met |
| s11 | s11.s11_max_db | <= -9 dB | -17.56 | -12.11 | -12.63 | -15.79 | -15.44 (ss_cold) | met |
| iip3 | iip3.iip3_dbm | >= -17 dBm, tt and slow | -14.05 | -13.38 | -12.52 | | -13.76 (tt) | met |
| supply_rejection | psrr.supply_to_if_db, worst of 8 samples | <= -40 dB | -45.96 | -43.50 | -45.91 | -48.18 | -48.37 (ss_cold) | met |
| wake_time | wake.ready_us | <= 2 us | 1.691 | 1.691 | 1.691 | 1.691 | | met |
| wake_bias | wake.bias_error_pct | <= 2 % | 0.0046 | 0.0065 | 0.0057 | 0.0030 | 0.0012 (ff_hot) | met |
| wake_if_cm | wake.if_cm_error_mv | <= 10 mV | 0.00019 | 0.000005 | 0.00006 | 0.00025 | 0.00004 (ff_hot) | met |
| sleep_current (stretch) | wake.pd_ua | <= 1 uA, ff_hot | | | | 0.363 | 0.325 | met |
| startup | startup.iref_min_ua | >= 5 uA | 20.26 | 12.38 | 18.75 | 32.08 | reference only, not drawn | met |
| stability | stability.mu_min | >= 1 | 1.074 | 1.086 | 1.090 | 1.064 | 1.071 (ff_hot) | met |
| model_gain | model.gain_error_db | <= 1 dB | 0.078 | 0.078 | 0.077 | 0.087 | | met |
| sequencer_bench | seq.failures | 0 | 0 | | | | | met |
| sequencer_setup | flow.setup_slack_ns, slow corner | >= 0 ns | 4.34 | | | | | met |
| sequencer_hold | flow.hold_slack_ns, fast corner | >= 0 ns | 0.158 | | | | | met |
| sequencer_route | flow.violations | 0 | 0 | | | | | met |
| if_bandwidth (own) | ifbw.if_bw_mhz | >= 20 MHz | 73.0 | 62.7 | 60.4 | 87.6 | 65.2 (ss_hot) | met |
| quad_headroom (own) | chain.quad_cs_min_v | >= 0.45 V | 0.781 | 0.532 | 0.616 | 1.018 | 0.528 (ss_cold) | met |
| input_compression (own) | model.p1db_dbm | >= -26.6 dBm | -24.25 | -24.19 | -22.52 | -24.71 | | met |
| power_up_sleep (own) | wake.preset_ua | <= 10 uA | 0.33 | 0.30 | 0.50 | 0.73 | 0.55 (ff_hot) | met |
| sleep_order (own) | wake.clamp_lead_ns | >= 40 ns | 62.5 | 62.5 | 62.5 | 62.5 | 62.5 (ff_hot) | met |

The model's gain against the transistor chain that the model bench runs itself:

| Corner | Chain (extracted) | Model | Error |
|---|---|---|---|
| tt | 25.44 dB | 25.52 dB | 0.078 dB |
| ss_cold | 24.51 dB | 24.59 dB | 0.078 dB |
| ss_hot | 22.86 dB | 22.94 dB | 0.077 dB |
| ff_hot | 25.44 dB | 25.53 dB | 0.087 dB |

The LNA's Cex and tank MIM are tuned for the extracted parasitics, which is why
the schematic's S11 is worst at ff_hot (-12.43 dB) while the extracted one is
worst at ss_cold. The six crossing corners outside the lock are recorded in the
note Crossings, and the supply rejection over 100 seeds in the note Supply
rejection over 100 seeds (both in `doc/`). The latter misses our own design
target of -46 dB at ss_cold, which stays on the pending list. The supply
rejection samples differ slightly from those of cc87827 because the redrawn
schematics list their devices in another order, so each seed draws its mismatch
onto other devices.

### The drawn core

`signoff run signoff/kotrx_core.toml` judges kotrx_lna, kotrx_balun, kotrx_mixer
and kotrx_core: DRC in the kit's KLayout deck and Magic's full rules, LVS by
netgen, and the row core_s11 on the core alone with its lumped match and bench
bias currents. On commit cc87827 all four cells pass DRC and LVS, core_s11 is at
worst -13.55 dB (ss_hot, extracted), and the swapped quad cross-connection
planted in the mixer's layout script is caught by LVS.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kotrx_lna | 97.5 x 43 | 4,193 |
| kotrx_balun | 82 x 80 | 6,560 |
| kotrx_mixer | 82 x 86 | 7,052 |
| kotrx_core | 281.5 x 89 | 25,054 (stretch row core_area) |

![kotrx_core layout](doc/kotrx_core_layout.png)

The picture is written by `make layout-png` (scripts/layout_png.py) from the
drawn core. Left to right: the LNA with Cex and its input device in a guard
ring, the balun with its two halves mirrored about the centre line, and the
mixer with its quad and pair in the middle column and the IF MIMs on the right.

## Use

Run the chain at the typical corner and print its conversion gain and power:

    make chain

Run the tests and the whole sign-off, both configurations:

    make check

The sign-off is the command `signoff`, which the project needs on the machine
(with ngspice, xschem, Yosys, Magic, netgen, KLayout and the sky130A kit under
`PDK_ROOT`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list in `signoff/pending`,
which CI prints first.

Longer runs that CI does not make, with their results recorded in `doc/`:

| Target | What it runs |
|---|---|
| `make crossings` | the shortest bench of each block at six corners outside the lock (`benches/crossings.toml`) |
| `make psrr-seeds` | supply rejection over 100 mismatch seeds at tt and ss_cold |
| `make layout` | the drawn cells, into `build/layout` |
| `make layout-png` | the layout picture in `doc/` |
| `make seq`, `make flow` | the sequencer's bench and its OpenROAD flow by hand, into `build/seq` and `build/flow` |
| `make schematic-compare` | the leaves' netlists against an earlier revision, by netgen and by text (note Schematics) |
| `make datasheet-plots` | the datasheet's plots from a sign-off run folder (needs matplotlib) |

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | antenna port, 50 ohm, DC blocked by Cdc |
| lo_p, lo_n | in | LO, DC coupled, common mode 1.1 V, at least 0.4 V peak differential |
| if_p, if_n | out | differential IF, drives 0.5 pF per side and 10 kohm differential |
| clk_ref | in | 32 MHz reference, must run from en rising to ready and for 6 cycles after en falls |
| rst_n | in | asynchronous reset, active low, forces sleep with the IF clamped without a clock |
| en | in | receive enable, asynchronous |
| ready | out | IF valid |
| vdda | supply | 1.62 to 1.98 V, analog |
| vddd | supply | 1.62 to 1.98 V, sequencer, either supply may come up first |
| vss | ground | common ground |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells as xschem schematics, netlisted by make into `build/` |
| `spice/` | hand-written levels above the leaves: kotrx_core, kotrx_analog, kotrx, the coil model and the coil values |
| `rtl/`, `synth/` | the sequencer and its Yosys script; `scripts/cells2spice.py` writes its gate netlist as SPICE |
| `tb/` | the sequencer's self-checking bench around the model, its reset test and `run_seq`, the command bench that runs both on the RTL and the gates |
| `flow/` | the stock OpenROAD flow for the sequencer (sky130hd): its configuration, constraints and `run`, the command bench that prints slack and violations |
| `model/` | the real-number SystemVerilog model of the macro |
| `benches/model/` | the model bench: block decks, the model's harness and `run.py`, which fits the parameters, runs the model and the chain |
| `benches/` | the sign-off benches (plain ngspice decks) and `measure.py`, which turns their output into gain, IIP3 and noise figure |
| `benches/blocks/` | block benches for design work, run by `scripts/blockrun DECK CORNER` |
| `signoff/` | the two configurations (the whole macro, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `layout/` | one Magic script per drawn cell on the kit's device generators, and `kotrx_core.tcl`, which places and wires them |
| `tests/` | tests of `measure.py` and of the model bench's fits (inputs in `tests/cases/`) and the planted faults |
| `doc/` | datasheet and its plots, design review, design notes, real-number model, schematics, input match, crossings, supply rejection over 100 seeds, and the layout picture |
