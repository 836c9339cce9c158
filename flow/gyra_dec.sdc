# gyra_dec timing: 200 MHz clock, outputs held to the drivers' latch window

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# inputs
# We take D and RST_N to come from registers on the same clock, launched by a kit buffer.
set inputs [get_ports {d[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk d[*] rst_n}]
set_input_delay -max 1.0 -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs

# outputs
# Every output must reach its driver between 0.2 and 1.5 ns after CLK rising. The latch opens at CLK
# falling, 2.5 ns later, and closes at the next rising edge. Counted back from the capturing edge at
# 5 ns, this is -max 3.5 and -min -0.2.
set outputs [get_ports {t[*] b[*]}]
set_output_delay -max 3.5 -clock clk $outputs
set_output_delay -min -0.2 -clock clk $outputs

# Each output drives one gyra_drv DIN input. Its charge over a 100 ps swing on the driver's
# schematic in ngspice at VDDD = 1.8 V gives 2.40 fF at ff and 2.54 fF at ss, Miller charge included.
set_load 0.0026 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
