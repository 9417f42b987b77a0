* Off-core coils of the input match and the LNA load (Q = 5, kotrx_coil)
.param lg_coil=5.4n ls_coil=1.0n ld_coil=8n
