# kotrx: 2.4 GHz Bluetooth LE receive front end

kotrx is a hard macro on SKY130 that takes a 50 ohm antenna port at 2.402 to
2.480 GHz to a differential low IF. It contains the LNA, an active balun, a
Gilbert double-balanced mixer with its CML LO buffer, a constant-gm reference and
a wake-up sequencer, so that a digital core can power it down between connection
events and bring it back in under 2 us. The LO, a 32 MHz reference clock and the
supplies come from outside, and the three coils of the input match and the LNA
load are off the drawn core.

## Features

- 25.4 dB conversion voltage gain at typical, 22.9 dB worst corner
- DSB noise figure estimate 6.3 dB at typical, 8.2 dB worst corner
- S11 below -12 dB over 2.402 to 2.480 GHz at every corner
- IIP3 -14.0 dBm at typical
- Supply to differential IF below -43 dB at 1 MHz with mismatch
- Enable to ready in 1.69 us, with every bias current within 0.01 % of final
- 10.8 mW active at 1.8 V, 0.26 uA asleep at typical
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
Every figure comes from the sign-off run `signoff run signoff/kotrx.toml` on
commit e9f0004. In the Source column, extracted means that the LNA, balun and
mixer were simulated from their extracted layouts (Magic, capacitance only) while
the reference, LO buffer, control buffers and sequencer gates were simulated from
their schematics, which are not drawn. Model means the real-number model with its
parameters from block runs at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion voltage gain | 2.440 GHz to 10 MHz, -40 dBm, port to differential IF | 22.86 | 25.44 | 25.44 | dB | extracted |
| Gain over the band | 2.402 to 2.480 GHz, IF 10 MHz | 22.87 | 25.46 to 25.56 | 25.62 | dB | model |
| DSB noise figure | .noise estimate, quad held at its DC states | 5.29 | 6.33 | 8.22 | dB | extracted |
| S11, worst in band | 2.402 to 2.480 GHz | -17.56 | -17.56 | -12.11 | dB | extracted |
| IIP3 | two tones 2.440 and 2.445 GHz; tt, ss_cold, ss_hot | -14.05 | -14.05 | -12.52 | dBm | extracted |
| Input 1 dB compression | 2.440 GHz | -24.71 | -24.25 | -22.52 | dBm | model |
| IF bandwidth | -3 dB, quad at a DC state, into the IF load | 60.4 | 73.0 | 87.6 | MHz | extracted |
| Supply to differential IF | 1 MHz, worst of 8 mismatch samples | -48.2 | -46.0 | -43.5 | dB | extracted |
| Active power | receiving, vdda | 7.50 | 10.79 | 16.35 | mW | extracted |
| Enable to ready | en rising to ready | 1.691 | 1.691 | 1.691 | us | extracted |
| Bias error at ready | worst block current against final | 0.0030 | 0.0046 | 0.0065 | % | extracted |
| IF common-mode error at ready | against final | 0.000005 | 0.00019 | 0.00025 | mV | extracted |
| Power-down current | both supplies, 4 us after sleep | 0.205 | 0.257 | 0.363 | uA | extracted |
| vdda current before reset | vdda alone, and either supply first | 0.30 | 0.33 | 0.73 | uA | extracted |
| LNA stability factor mu | 0.1 to 10 GHz, LNA with its coils | 1.064 | 1.074 | 1.090 | | extracted |
| Reference current after start-up | slow ramp, pd release, supply dip | 12.4 | 20.3 | 32.1 | uA | schematic |
| Quad common source, lowest | over an LO cycle | 0.532 | 0.781 | 1.018 | V | extracted |
| Model gain error | model against the transistor chain | 0.077 | 0.078 | 0.087 | dB | model and extracted |

The supply-to-IF figure is the worst of eight fixed-seed mismatch samples at each
corner. IIP3 is not run at ff_hot, where the overdrives are largest. The
reference current after start-up comes from the reference alone, which is not
drawn.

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
power-down current in the table is read 4 us after bias_en falls. Just after
sleep it is higher, because the PMOS mirror gates of the LO buffer and mixer float
up slowly through their own diodes (6.6 uA after 0.2 us at tt), which adds about
2.5 pC to each sleep.

## Area

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kotrx_lna | 97.5 x 43 | 4,193 |
| kotrx_balun | 82 x 80 | 6,560 |
| kotrx_mixer | 82 x 86 | 7,052 |
| kotrx_core | 281.5 x 89 | 25,054 |

The core holds the LNA, balun and mixer. The reference, LO buffer, control
buffers and sequencer are not drawn yet, and the coils and Cdc are outside the
core. Sizes are from `signoff run signoff/kotrx_core.toml` on commit e9f0004, which passes DRC and
LVS on the four cells.

![Drawn core](kotrx_core_layout.png)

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
  differential. The IF common mode sits 0.60 to 0.75 V below vdda (model bench,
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
