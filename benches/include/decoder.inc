* GYRA bench decoder: gyra_dec through d_cosim, its outputs through bridges with 100 ps edges

adec [clkdig stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8]
+ [o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] decoder
.model decoder d_cosim simulation="$ROOT/build/cosim/gyra_dec_cosim.so" delay={tdec*1e-9}

* outputs to DIN with 100 ps edges
* The bridges drive the drivers directly. A kit buffer on each output, as a flop's output stage, cost
* the levels run 6 % of its time and moved no level.
abridge [o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* a time point on every decoder event
* A bridge starts its ramp at the event, which the analog solver does not see, so the ramp could
* start up to one time step early. This source puts a breakpoint on each event, and its fall on the
* pin clock's rise, so it adds no breakpoint of its own.
.param tevent={tclk0+50p-tadv+tdec*1e-9}
vevent event 0 pulse(0 1 {tevent} 100p 100p {tclk0+4.9n-tevent} 5n)
revent event 0 1meg
