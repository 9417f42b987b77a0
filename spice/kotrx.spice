* kotrx: analog macro and its wake-up sequencer
.subckt kotrx vdda vddd vss rf_in lo_p lo_n if_p if_n clk_ref rst_n en ready
xanalog vdda vss rf_in lo_p lo_n if_p if_n bias_en fast if_en kotrx_analog
xseq vddd vss clk_ref rst_n en bias_en fast if_en ready kotrx_seq
.ends kotrx
