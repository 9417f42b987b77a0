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

All five leaves are drawn, and every analog bench simulates them from their
extracted layouts (Magic, capacitance only), with the kit's control buffers and
pd inverter extracted from the kit's own layouts. Only the sequencer's gates stay
schematics, so `signoff` labels the rows whose bench holds them (wake, sleep and
power-up) "on the schematic".

Figures come from CI's sign-off run (`bash .ci/run` on a fresh clone of commit
5f20946 on 2026-12-24, with an empty HOME), which ended SIGNOFF PASS on both
configurations in 15 minutes 52 seconds wall and 96 CPU-minutes on 8 cores. The
model rows come from the real-number model with its parameters from block runs
at the corner (note Real-number model in `doc/`), and the sequencer rows from
Icarus and the OpenROAD flow, which have no corner. The schematic column repeats
each analog row at its worst extracted corner from `signoff sim
signoff/kotrx.toml --schematic` of the bench at that corner on commit 5f20946. Active power
away from tt is not judged and comes from the same chain runs. Rows marked own
are the project's, the others are the specification's.

| Row | Bench figure | Limit | tt | ss_cold | ss_hot | ff_hot | Schematic at the worst corner | State |
|---|---|---|---|---|---|---|---|---|
| function_tt | chain.gain_db | >= 18 dB, tt | 25.04 | | | | 25.51 | met |
| gain | chain.gain_db | >= 18 dB | 25.04 | 23.78 | 22.27 | 25.58 | 23.76 (ss_hot) | met |
| active_power | chain.power_mw | <= 20 mW, tt | 9.85 | 6.72 | 7.87 | 15.07 | 9.77 (tt) | met |
| noise_figure | noise.nf_dsb_db (estimate) | <= 10 dB | 6.48 | 7.97 | 8.39 | 5.43 | 7.80 (ss_hot) | met |
| s11 | s11.s11_max_db | <= -9 dB | -17.51 | -12.09 | -12.60 | -15.81 | -15.44 (ss_cold) | met |
| iip3 | iip3.iip3_dbm | >= -17 dBm, tt and slow | -14.79 | -13.43 | -12.63 | | -15.15 (tt) | met |
| supply_rejection | psrr.supply_to_if_db, worst of 8 samples | <= -40 dB | -51.29 | -47.21 | -46.25 | -52.90 | -47.84 (ss_hot) | met |
| wake_time | wake.ready_us | <= 2 us | 1.691 | 1.691 | 1.691 | 1.691 | 1.691 (ss_cold) | met |
| wake_bias | wake.bias_error_pct | <= 2 % | 0.0022 | 0.0084 | 0.0021 | 0.0012 | 0.0102 (ss_cold) | met |
| wake_if_cm | wake.if_cm_error_mv | <= 10 mV | 0.00021 | 0.00107 | 0.00063 | 0.00032 | 0.00109 (ss_cold) | met |
| sleep_current (stretch) | wake.pd_ua | <= 1 uA, ff_hot | | | | 0.157 | 0.153 | met |
| startup | startup.iref_min_ua | >= 5 uA | 20.09 | 12.30 | 18.62 | 31.75 | 12.38 (ss_cold) | met |
| stability | stability.mu_min | >= 1 | 1.074 | 1.086 | 1.090 | 1.064 | 1.071 (ff_hot) | met |
| model_gain | model.gain_error_db | <= 1 dB | 0.037 | 0.028 | 0.036 | 0.051 | 0.007 (ff_hot) | met |
| sequencer_bench | seq.failures | 0 | 0 | | | | | met |
| sequencer_setup | flow.setup_slack_ns, slow corner | >= 0 ns | 4.34 | | | | | met |
| sequencer_hold | flow.hold_slack_ns, fast corner | >= 0 ns | 0.158 | | | | | met |
| sequencer_route | flow.violations | 0 | 0 | | | | | met |
| if_bandwidth (own) | ifbw.if_bw_mhz | >= 20 MHz | 66.1 | 57.6 | 55.2 | 77.7 | 66.8 (ss_hot) | met |
| lo_swing (own) | chain.lo_swing_v | >= 0.4 V | 0.524 | 0.559 | 0.519 | 0.495 | 0.517 (ff_hot) | met |
| clamp (own) | chain.clamp_db | >= 30 dB | 44.72 | 41.15 | 41.60 | 45.61 | 41.24 (ss_cold) | met |
| mixer_loop_peaking (own) | loops.mixer_peaking_db | <= 2.3 dB | 0 | 0 | 0 | 0 | 0 | met |
| lobuf_loop_peaking (own) | loops.lobuf_peaking_db | <= 2.3 dB | 0 | 0 | 0 | 0 | 0 | met |
| mixer_loop_target (own, stretch) | loops.mixer_peaking_db | <= 0.3 dB | 0 | 0 | 0 | 0 | 0 | met |
| lobuf_loop_target (own, stretch) | loops.lobuf_peaking_db | <= 0.3 dB | 0 | 0 | 0 | 0 | 0 | met |
| reference_loop_gain (own) | loops.bias_loop_gain | <= 0.8 | 0.654 | 0.622 | 0.657 | 0.683 | 0.685 (ff_hot) | met |
| reference_loop_peaking (own) | loops.bias_peaking_db | <= 0.1 dB | 0 | 0 | 0 | 0 | 0 | met |
| quad_headroom (own) | chain.quad_cs_min_v | >= 0.45 V | 0.773 | 0.508 | 0.580 | 1.040 | 0.500 (ss_cold) | met |
| input_compression (own) | model.p1db_dbm | >= -26.6 dBm | -24.80 | -24.17 | -22.53 | -25.45 | -24.86 (ff_hot) | met |
| input_compression_ss_cold (own) | model.p1db_dbm, ss_cold alone (the LNA-mirror fault's row) | >= -26.6 dBm | | -24.17 | | | | met |
| power_up_sleep (own) | wake.preset_ua | <= 10 uA | 0.30 | 0.29 | 0.40 | 0.42 | 0.385 (ff_hot) | met |
| supply_current (own) | chain.supply_ma | <= 5.7 mA, tt | 5.47 | | | | 5.43 (tt) | met |
| reference_current (own) | chain.iref_ua | 18 to 22 uA, tt | 19.96 | | | | 20.13 (tt) | met |
| quiet_sleep (own) | wake.pd_ua, 4 us after sleep | <= 0.5 uA, ff_hot | | | | 0.157 | 0.153 | met |
| quiet_sleep_settled (own) | wake.pd_settled_ua | <= 0.5 uA, ff_hot | | | | 0.142 | 0.141 | met |
| sleep_order (own) | wake.clamp_lead_ns | >= 40 ns | 62.5 | 62.5 | 62.5 | 62.5 | 62.5 (ss_cold) | met |

The model's gain against the transistor chain that the model bench runs itself:

| Corner | Chain (extracted) | Model | Error |
|---|---|---|---|
| tt | 25.04 dB | 25.08 dB | 0.037 dB |
| ss_cold | 23.78 dB | 23.81 dB | 0.028 dB |
| ss_hot | 22.27 dB | 22.30 dB | 0.036 dB |
| ff_hot | 25.58 dB | 25.63 dB | 0.051 dB |

The loop rows are the worst of each loop at its bias current and 20 % either
side. No loop peaks at any corner, the reference's loop gain stays below 0.69,
and the largest step overshoot is the LO buffer's 1.21 % at ss_hot (note Bias
loops). Each block draws at most its share of the specification's budget at tt
(LNA 1.97, balun 0.97, mixer 0.96, LO buffer 1.46 and reference 0.12 mA), 5.47 mA
in all, and asleep the macro draws 0.16 uA at ff_hot (note Current budget).

The LNA's Cex and tank MIM are tuned for the extracted parasitics, which is why
the schematic's S11 is worst at ff_hot (-12.43 dB) while the extracted one is
worst at ss_cold. The six crossing corners outside the lock are recorded in the
note Crossings, the supply rejection over 100 seeds in the note Supply
rejection over 100 seeds, and every loop's figures in the note Bias loops (all
in `doc/`). The supply rejection meets the current budget's design target of
-45 dB for the worst of eight samples at every corner (-46.25 dB at ss_hot), and
no seed of 100 at tt or ss_cold reaches -46 dB. One design target of the
crossings is open: the quad's common source at ss_lowrc_cold reads 0.480 V
against 0.5 V (the project's row of 0.45 V holds), and it is on the pending
list.

### The drawn cells

`signoff run signoff/kotrx_core.toml` judges the five leaves and kotrx_core:
DRC in the kit's KLayout deck and Magic's full rules, LVS by netgen, the row
core_s11 on the core alone with its lumped match and bench bias currents, and
one row on each of the reference and the LO buffer alone. In CI on commit
5f20946 it ends SIGNOFF PASS: all six cells pass DRC and LVS, core_s11 is at
worst -13.55 dB (ss_hot), the reference alone starts to at least 12.30 uA
(ss_cold), the LO buffer alone gives at least 0.470 V peak differential at the
quad (ff_hot), all extracted, and the swapped quad cross-connection planted in
the mixer's layout script is caught by LVS.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kotrx_bias | 66 x 37 | 2,442 |
| kotrx_lna | 97.5 x 43 | 4,193 |
| kotrx_balun | 82 x 80 | 6,560 |
| kotrx_mixer | 112 x 86 | 9,632 |
| kotrx_lobuf | 69.2 x 85.2 | 5,896 |
| kotrx_core | 311.5 x 89 | 27,724 (stretch row core_area) |

![kotrx_core layout](doc/kotrx_core_layout.png)

The pictures are written by `make layout-png` (scripts/layout_png.py) from the
drawn cells. Left to right in the core: the LNA with Cex and its input device in
a guard ring, the balun with its two halves mirrored about the centre line, and
the mixer with its quad and pair in the middle column and the IF MIMs on the
right. The reference and the LO buffer are in `doc/kotrx_bias_layout.png` and
`doc/kotrx_lobuf_layout.png`.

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
| `make layout-png` | the layout pictures in `doc/` |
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
| `spice/` | hand-written levels above the leaves: kotrx_core, kotrx_analog, kotrx, the coil model and the coil values; `scripts/meter_feeds` writes kotrx_core and kotrx_analog with an ammeter in each block's feed into `build/` for the chain bench |
| `rtl/`, `synth/` | the sequencer and its Yosys script; `scripts/cells2spice.py` writes its gate netlist as SPICE |
| `tb/` | the sequencer's self-checking bench around the model, its reset test and `run_seq`, the command bench that runs both on the RTL and the gates |
| `flow/` | the stock OpenROAD flow for the sequencer (sky130hd): its configuration, constraints and `run`, the command bench that prints slack and violations |
| `model/` | the real-number SystemVerilog model of the macro |
| `benches/model/` | the model bench: block decks, the model's harness and `run.py`, which fits the parameters, runs the model and the chain |
| `benches/` | the sign-off benches (plain ngspice decks) and `measure.py`, which turns their output into gain, IIP3 and noise figure |
| `benches/blocks/` | block benches for design work, run by `scripts/blockrun DECK CORNER` |
| `signoff/` | the two configurations (the whole macro, kind models, and the drawn cells, kind analog), the locked limits and the pending list |
| `layout/` | one Magic script per drawn leaf on the kit's device generators, the drawing steps they share (`common.tcl`), and `kotrx_core.tcl`, which places and wires the LNA, balun and mixer |
| `tests/` | tests of `measure.py` and of the model bench's fits (inputs in `tests/cases/`) and the planted faults |
| `doc/` | datasheet and its plots, design review, design notes, real-number model, schematics, input match, crossings, supply rejection over 100 seeds, bias loops, run time, current budget, and the layout pictures |
