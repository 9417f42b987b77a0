# kotrx: 2.4 GHz Bluetooth LE receive front end

kotrx is a hard macro on SKY130 that takes a 50 ohm antenna port at 2.402 to
2.480 GHz to a differential low IF. It contains the LNA, an active balun, a
Gilbert double-balanced mixer with its CML LO buffer, a constant-gm reference and
a wake-up sequencer, so that a digital core can power it down between connection
events and bring it back in under 2 us. The LO, a 32 MHz reference clock and the
supplies come from outside, and the three coils of the input match and the LNA
load are off the drawn core.

## Features

- 25.1 dB conversion voltage gain at typical, 22.3 dB worst corner
- DSB noise figure estimate 6.4 dB at typical, 8.3 dB worst corner
- S11 below -12 dB over 2.402 to 2.480 GHz at every corner
- IIP3 -13.9 dBm at typical
- Supply to differential IF below -46 dB at 1 MHz with mismatch
- Enable to ready in 1.69 us, with every bias current within 0.01 % of final
- 9.85 mW active at 1.8 V (5.47 mA), 0.018 uA asleep at typical
- IF clamped at least 36 dB down while the IF is not valid
- Every bias loop free of peaking at every corner
- Either supply may come up first, and the macro sleeps until reset
- Real-number SystemVerilog model within 0.1 dB of the transistors

## Block diagram

```
          Cdc   Lg (Q 5)                                     lo_p lo_n
 rf_in --||--UUU--+                                                |    |
                  |  +----------- kotrx_core -----------------+  +-+----+------+
                  +--| kotrx_lna --> kotrx_balun ==> kotrx_mixer =|=>| if_p if_n  |
        Ls (Q 5) ----| cascode CS    CG/CS          Gilbert, clamp|  | kotrx_lobuf|
        Ld (Q 5) ----| out                                        |<-| CML        |
                     +-------^-----------^-----------^-------^----+  +-----^------+
                             +-----------+--- kotrx_bias (beta multiplier)-+
                                    ^ pd (vdda side)   ^ fast   ^ if_en
   clk_ref rst_n en --> kotrx_seq (vddd) -- bias_en fast if_en --> ready
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | in | antenna port, 50 ohm, DC blocked by Cdc |
| lo_p, lo_n | in | LO at the RF less the IF, DC coupled, common mode 1.1 V, at least 0.4 V peak differential |
| if_p, if_n | out | differential IF, for 0.5 pF per side and 10 kohm differential |
| clk_ref | in | 32 MHz reference clock at vddd levels |
| rst_n | in | asynchronous reset, active low |
| en | in | receive enable, asynchronous |
| ready | out | IF valid |
| vdda | supply | analog supply |
| vddd | supply | sequencer supply |
| vss | ground | one ground for both supplies |

## Operating ranges

| Quantity | Min | Max | Unit |
|---|---|---|---|
| vdda, vddd | 1.62 | 1.98 | V |
| Temperature | -40 | 80 | C |
| RF input | 2.402 | 2.480 | GHz |
| IF | | 20 | MHz |
| LO common mode | | 1.1 | V (nominal) |
| LO swing, peak differential | 0.4 | | V |
| Lg, Ls, Ld | 5.4, 1.0, 8.0 | | nH, Q of 5 at 2.44 GHz |

## Electrical characteristics

Four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-corner
passives), ss_hot (ss, 1.62 V, 80 C, high-corner passives) and ff_hot (ff,
1.98 V, 80 C, low-corner passives). Min and max are over the four, Typ is tt.
Every figure comes from CI's sign-off run on commit 5f20946 (`signoff run` of
signoff/kotrx.toml and of signoff/kotrx_core.toml, for the reference and the LO
buffer alone). In the
Source column, extracted means that all five leaves were simulated from their
extracted layouts (Magic, capacitance only) and the kit's control cells from the
kit's layouts. The wake-up and sleep rows also hold the sequencer's gates, which
are simulated from their schematics. Model means the real-number model with its
parameters from block runs at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion voltage gain | 2.440 GHz to 10 MHz, -40 dBm, port to differential IF | 22.27 | 25.04 | 25.58 | dB | extracted |
| Gain over the band | 2.402 to 2.480 GHz, IF 10 MHz | 22.23 | 25.01 to 25.12 | 25.72 | dB | model |
| DSB noise figure | .noise estimate, quad held at its DC states | 5.43 | 6.48 | 8.39 | dB | extracted |
| S11, worst in band | 2.402 to 2.480 GHz | -17.51 | -17.51 | -12.09 | dB | extracted |
| IIP3 | two tones 2.440 and 2.445 GHz; tt, ss_cold, ss_hot | -14.79 | -14.79 | -12.63 | dBm | extracted |
| Input 1 dB compression | 2.440 GHz | -25.45 | -24.80 | -22.53 | dBm | model |
| IF bandwidth | -3 dB, quad at a DC state, into the IF load | 55.2 | 66.1 | 77.7 | MHz | extracted |
| IF clamp | 10 MHz IF with if_en low against high, -40 dBm at the port | 41.2 | 44.7 | 45.6 | dB | extracted |
| Supply to differential IF | 1 MHz, worst of 8 mismatch samples | -52.9 | -51.3 | -46.2 | dB | extracted |
| Active power | receiving, vdda | 6.72 | 9.85 | 15.07 | mW | extracted |
| vdda current | receiving; per block in the note Current budget | 4.15 | 5.47 | 7.61 | mA | extracted |
| Reference output current | mean of the four outputs, receiving | 12.13 | 19.96 | 31.68 | uA | extracted |
| LO swing at the quad | 0.4 V peak differential at lo_p and lo_n, in the chain | 0.495 | 0.524 | 0.559 | V | extracted |
| LO swing at the quad, LO buffer alone | into the mixer, 20 uA from the bench | 0.470 | 0.524 | 0.577 | V | extracted |
| Quad common source, lowest | over an LO cycle | 0.508 | 0.773 | 1.040 | V | extracted |
| Enable to ready | en rising to ready | 1.691 | 1.691 | 1.691 | us | extracted |
| Bias error at ready | worst block current against final | 0.0012 | 0.0022 | 0.0084 | % | extracted |
| IF common-mode error at ready | against final | 0.00021 | 0.00021 | 0.00107 | mV | extracted |
| Power-down current | both supplies, 4 us after sleep | 0.015 | 0.018 | 0.157 | uA | extracted |
| Power-down current, settled | both supplies, clock stopped, sequencer in reset | 0.0014 | 0.0028 | 0.142 | uA | extracted |
| vdda current before reset | vdda alone, and either supply first | 0.29 | 0.30 | 0.42 | uA | extracted |
| LNA stability factor mu | 0.1 to 10 GHz, LNA with its coils | 1.064 | 1.074 | 1.090 | | extracted |
| Reference current after start-up | slow ramp, pd release, supply dip; reference alone | 12.30 | 20.09 | 31.75 | uA | extracted |
| Reference loop gain T | worst of its current and 20 % either side | 0.622 | 0.654 | 0.683 | | extracted |
| VGS/R loop peaking, mixer and LO buffer | AC current at ib, worst of its current and 20 % either side | 0 | 0 | 0 | dB | extracted |
| VGS/R loop step overshoot, LO buffer | 0.4 uA step on ib, worst of its current and 20 % either side | 0.043 | 0.200 | 1.21 | % | extracted |
| Model gain error | model against the transistor chain | 0.028 | 0.037 | 0.051 | dB | model and extracted |

The supply-to-IF figure is the worst of eight fixed-seed mismatch samples at each
corner. The LO buffer's step overshoot is read 50 to 80 ns after the step, while
its tail is still rising, so it is an upper bound: 150 to 200 ns after the step
it reads 0 at every corner (note Run time). IIP3 is not run at ff_hot, where the overdrives are largest. The loop
figures are explained in the note Bias loops, which also gives them at six
crossings of the operating ranges.

## Wake-up and sleep

The sequencer runs from clk_ref. en passes two synchronising flip-flops, so each
step below is counted in reference cycles from the first clock edge that sees it.

| Event | Cycle | Time at 32 MHz |
|---|---|---|
| en rises | 0 | 0 |
| bias_en and fast rise, the reference is released | 2 to 3 | 63 to 94 ns |
| fast falls, the LNA gate bias resistor is back in circuit | + 16 | + 500 ns |
| if_en rises, the IF clamp opens | + 48 after bias_en | + 1.5 us |
| ready rises | + 4 after if_en | 1.69 us measured, 1.72 us at most |
| en falls | 0 | 0 |
| ready and if_en fall, the IF is clamped | 2 to 3 | 63 to 94 ns |
| bias_en falls, every branch is cut | + 2 after if_en | + 62.5 ns |

![Wake-up at tt](datasheet_wake.png)

clk_ref must run from en rising until ready and for 6 cycles after en falls,
because sleep is entered through the clock. rst_n drops every output at once
without a clock, and a macro whose vddd is off or not yet reset reads as asleep
with the IF clamped, because the analog side pulls bias_en, fast and if_en low.

The sequencer was run in Icarus against the real-number model, on its RTL and on
its gates, through wake and sleep, short en pulses, en returning during the
sleep tail, reset with the clock stopped and the clock stopped after sleep, with
no failure (`seq` in the same run). Routed by the stock OpenROAD flow on
sky130_fd_sc_hd (`flow`), it has 4.34 ns of setup slack at the slow corner
(ss, 100 C, 1.60 V), 0.158 ns of hold slack at the fast corner (ff, -40 C,
1.95 V), both with a 5 % derate, and no routing violation.

## Power-down

With bias_en low every branch of the reference and of the blocks is off. The
reference pulls each block's ib to ground, and pd pulls the mirror gates inside
the mixer and the LO buffer to their off rails (pbias and ref_p to vdda, tail_g
to vss), so no mirror discharges slowly through its own diode after sleep. The
power-down current is read twice: 4 us after bias_en falls, and at the settled
operating point of the sleep state (clock stopped, sequencer in reset).

## Area

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kotrx_bias | 66 x 37 | 2,442 |
| kotrx_lna | 97.5 x 43 | 4,193 |
| kotrx_balun | 82 x 80 | 6,560 |
| kotrx_mixer | 112 x 86 | 9,632 |
| kotrx_lobuf | 69.2 x 85.2 | 5,896 |
| kotrx_core | 311.5 x 89 | 27,724 |

The core holds the LNA, balun and mixer. The reference and the LO buffer are
drawn as cells of their own, and the control buffers are the kit's cells. No
level above the core places them together yet, and the coils and Cdc are outside
the macro. Sizes are from `signoff run signoff/kotrx_core.toml` in CI on commit
5f20946, which passes DRC and LVS on the six cells.

![Drawn core](kotrx_core_layout.png)

![Reference](kotrx_bias_layout.png)

![LO buffer](kotrx_lobuf_layout.png)

## Curves

![Conversion gain over the band](datasheet_gain_band.png)

![S11 over the band](datasheet_s11.png)

![Compression and IIP3](datasheet_compression.png)

![IF response](datasheet_if_response.png)

The plots are written by `make datasheet-plots` (`scripts/datasheet_plots.py`)
from the run folders of the sign-off run named above.

## Using the macro

- Place the three coils (Lg 5.4 nH, Ls 1.0 nH, Ld 8.0 nH, Q of 5 or better) and
  the 5 pF Cdc beside the core, with short routes to rf_gate and rf_source.
- Drive lo_p and lo_n DC coupled at a 1.1 V common mode with at least 0.4 V peak
  differential, at the RF less the IF.
- Load if_p and if_n with no more than 0.5 pF per side and no less than 10 kohm
  differential. The IF common mode sits 0.43 to 0.51 V below vdda (model bench,
  mixer load drop over the four corners).
- Hold rst_n low until vddd is up and clk_ref runs. Either supply may come up
  first.
- Raise en to receive and wait for ready. Keep clk_ref running until ready and for
  6 cycles after en falls.
- Treat the IF as valid only while ready is high. The IF is clamped while
  if_en is low, so it carries no signal before ready.

The real-number model `model/kotrx_model.sv` can stand for the macro in a
system simulation. Its parameters at each corner are printed by the model bench
(`model` in the sign-off run), and the note Real-number model in `doc/` gives
its equations and limits.
