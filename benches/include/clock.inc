* GYRA bench clock: 200 MHz at the CLK pin through a kit buffer, and the decoder's copy

* pin clock, low at the start so the driver latches take a defined state
vclksrc clksrc 0 pulse(0 {vddd} {tclk0} 100p 100p 2.4n 5n)
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* decoder clock
* The copy runs tadv ahead of the pin clock, which cancels the bridge and buffer delays on the
* decoder outputs, so DIN crosses mid-supply tdec after the CLK pin.
* Its edges take 1 ps, because the bridge sees a threshold crossing only at a time point and a slow
* edge would let that instant wander with the time step.
vclkcopy clkcopy 0 pulse(0 {vddd} {tclk0-tadv+49.5p} 1p 1p 2.499n 5n)
aclkcopy [clkcopy] [clkdig] clock_bridge
.model clock_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12
