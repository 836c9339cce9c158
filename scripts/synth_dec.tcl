# Decoder gate netlist: gyra_dec mapped to sky130_fd_sc_hd, written as SPICE subcircuit calls.
yosys -import

set liberty $::env(HD_LIB)

read_liberty -lib $liberty
read_slang rtl/gyra_dec.sv --top gyra_dec
synth -top gyra_dec -flatten
# low-power and probe cells stay out of the netlist
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
stat -liberty $liberty
check -assert

write_verilog -noattr -noexpr build/synth/gyra_dec.v
