* Off-core DC block and coils, as in kotrx_analog
xcdc rf_in rf_cdc sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=4
xlg rf_cdc rf_gate kotrx_coil l={lg_coil}
xls rf_source 0 kotrx_coil l={ls_coil}
xld vdda lna_out kotrx_coil l={ld_coil}
