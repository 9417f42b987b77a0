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

All figures are from the schematic with estimated wire loads, made by the
sign-off run of CI (`signoff run signoff/kotrx.toml`) on a fresh clone of
commit 7fc4118 on 2026-12-22. Active power away from tt is not judged there and
comes from `signoff sim signoff/kotrx.toml chain --corner CORNER` on the same
day. Nothing is extracted yet and there is no model yet. Rows marked own are the
project's, the others are the specification's.

| Row | Bench figure | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|---|
| function_tt | chain.gain_db | >= 18 dB, tt | 26.76 | | | | met |
| gain | chain.gain_db | >= 18 dB | 26.76 | 25.23 | 24.06 | 26.43 | met on the schematic, extracted core pending |
| active_power | chain.power_mw | <= 20 mW, tt | 10.76 | 7.82 | 8.92 | 15.66 | met |
| noise_figure | noise.nf_dsb_db (estimate) | <= 10 dB | 6.70 | 8.50 | 8.76 | 5.47 | met |
| s11 | s11.s11_max_db | <= -9 dB | -18.24 | -12.24 | -12.62 | -17.61 | met on the schematic, extracted core pending |
| iip3 | iip3.iip3_dbm | >= -17 dBm, tt and slow | -13.71 | -12.10 | -12.00 | | met |
| supply_rejection | psrr.supply_to_if_db, worst of 8 mismatch samples | <= -40 dB | -45.44 | -41.68 | -42.87 | -45.07 | met |
| wake_time | wake.ready_us | <= 2 us | 1.691 | 1.691 | 1.691 | 1.691 | met |
| wake_bias | wake.bias_error_pct | <= 2 % | 0.0023 | 0.0036 | 0.0026 | 0.0031 | met |
| wake_if_cm | wake.if_cm_error_mv | <= 10 mV | 0.00002 | 0.00001 | 0.00002 | 0.0006 | met |
| sleep_current (stretch) | wake.pd_ua | <= 1 uA, ff_hot | 0.23 | 0.18 | 0.28 | 0.33 | met |
| startup | startup.iref_min_ua | >= 5 uA | 20.26 | 12.38 | 18.75 | 32.08 | met |
| stability | stability.mu_min | >= 1 | 1.26 | 1.31 | 1.32 | 1.21 | met |
| model_gain | model.gain_error_db | <= 1 dB | | | | | pending, no model yet |
| sequencer_bench, _setup, _hold, _route | seq, flow | | | | | | pending, no bench or flow yet |
| core_area (stretch) | kotrx_core.area_um2 | reported | | | | | pending, core not drawn |
| if_bandwidth (own) | ifbw.if_bw_mhz | >= 20 MHz | 81.1 | 69.1 | 66.2 | 99.9 | met |
| quad_headroom (own) | chain.quad_cs_min_v | >= 0.45 V | 0.701 | 0.463 | 0.528 | 0.936 | met |
| power_up_sleep (own) | wake.preset_ua | <= 10 uA | 0.29 | 0.29 | 0.45 | 0.57 | met |
| sleep_order (own) | wake.clamp_lead_ns | >= 40 ns | 62.5 | 62.5 | 62.5 | 62.5 | met |

That CI run took 5 minutes 46 seconds of wall time (25 CPU-minutes) on 8 cores.
The wake bench, which simulates the sequencer's 74 cells as transistors, sets
it at about 4.5 minutes. Chain and iip3 take about 30 seconds a corner.

## Use

Run the chain at the typical corner and print its conversion gain and power:

    make chain

Run the tests and the whole sign-off:

    make check

The sign-off is the command `signoff`, which the project needs on the machine
(with ngspice, xschem, Yosys and the sky130A kit under `PDK_ROOT`). Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints first.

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
| `benches/` | the sign-off benches (plain ngspice decks) and `measure.py`, which turns their output into gain, IIP3 and noise figure |
| `benches/blocks/` | block benches for design work, run by `scripts/blockrun DECK CORNER` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of `measure.py` (inputs in `tests/cases/`) and the planted faults |
| `doc/` | design review, input match and design notes |
