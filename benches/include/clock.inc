* GYRA bench clock: 200 MHz at the CLK pin through a kit buffer, and the decoder's copy

* pin clock, low at the start so the driver latches take a defined state
vclksrc clksrc 0 pulse(0 {vddd} {tclk0} 100p 100p 2.4n 5n)
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* decoder clock
* The copy runs tadv ahead of the pin clock, which cancels the bridge and buffer delays on the
* decoder outputs, so DIN crosses mid-supply tdec after the CLK pin. It is digital: clock.vec holds
* its edges 1 ns ahead of the pin clock's mid-edge at tclk0 + 50 ps (tclk0 = 4.9 ns in every deck
* that reads it), and a buffer delays them by 1 ns less tadv. An analog copy through an adc_bridge
* needed 1 ps edges to hold its timing, and each of them cost the transient about 16 time points.
aclockvec [clockvec] clock_vector
.model clock_vector d_source input_file="$ROOT/build/patterns/clock.vec"
aclockdelay clockvec clkdig clock_delay
.model clock_delay d_buffer rise_delay={1n-tadv} fall_delay={1n-tadv}
