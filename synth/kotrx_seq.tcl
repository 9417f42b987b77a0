yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/kotrx_seq.sv
hierarchy -check -top kotrx_seq
synth -top kotrx_seq -flatten

# MAP TO SKY130_FD_SC_HD
# Low-power flow cells (some need a KAPWR rail) and probe cells stay out of plain logic.
set avoid {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# REPORT AND WRITE
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/kotrx_seq.v
