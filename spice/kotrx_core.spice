* kotrx_core: LNA, balun and mixer, the part that is drawn
* It is also the LVS schematic of the drawn core, so it holds no wire estimates.
.subckt kotrx_core vdda vss rf_gate rf_source lna_out lop lon if_p if_n fast if_en ib_lna ib_balun ib_mixer pd
xlna vdda vss rf_gate rf_source lna_out fast ib_lna kotrx_lna
xbalun vdda vss lna_out bal_p bal_n ib_balun kotrx_balun
xmixer vdda vss bal_p bal_n lop lon if_p if_n if_en ib_mixer pd kotrx_mixer
.ends kotrx_core
