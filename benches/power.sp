* GYRA power: codes 0 and 255 alternating at 200 MS/s, decoder as its kit-cell gate netlist on VDDD
.param rng=1 tclk0=4.9n

* KLU, and Gear because trapezoidal integration rings on VBN's 30 pF
* The settings of the levels bench, with its 500 ps maximum step.
.option klu bypass=0 method=gear chgtol=1e-12
.include include/supplies.inc

* pin clock
vclksrc clksrc 0 pulse(0 {vddd} {tclk0} 100p 100p 2.4n 5n)
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* code and reset through bridges and kit buffers
astimulus [stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8] stimulus
.model stimulus d_source input_file="$ROOT/build/patterns/power.vec"
abridge [stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8]
+ [rsta d7a d6a d5a d4a d3a d2a d1a d0a] input_bridge
.model input_bridge dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
xbufrst rsta 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbufd7 d7a 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbufd6 d6a 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbufd5 d5a 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbufd4 d4a 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbufd3 d3a 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbufd2 d2a 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbufd1 d1a 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbufd0 d0a 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2

* decoder gate netlist on VDDD, clocked from the CLK pin
.include ../build/synth/gyra_dec.spice
xdec b3 b2 b1 b0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vddd 0 gyra_dec

.include include/dac.inc

.control
set xtrtol=7
save v(vdda) v(vddd) i(vvdda) i(vvddd)
tran 100p 146n 0 500p
* twenty whole periods after the start-up cycles
let power = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd))*1e3
meas tran power_mw avg power from=40n to=140n
.endc
