# levels and settle benches: DIN ramps started before the decoder's events

The decoder runs in d_cosim, and a dac_bridge turns each of its outputs into DIN with a 100 ps ramp. The
bridge starts that ramp at the event's time, but the analog solver does not see digital events, so when
its time step passes over one, the ramp is laid from the previous time point instead. DIN then crosses
mid-supply up to one time step early. The alignment check did not catch it, because it reads only the
first rising and the first falling DIN, and the calibration runs use a shorter maximum step than the main
run. The levels bench at tt in the 4 mA range, on a 200 ns window with the decoder clock already digital,
shows it: the first falling DIN came 54 ps earlier in the main run than in the calibration run, and with
trtol at 7 the error reached 66 ps and failed the check. The deck as it stood hid most of it only because
the 1 ps edges of its analog clock copy kept the step short near every clock edge.

A pulse source in benches/include/decoder.inc now puts a breakpoint on every decoder event, with its
other edge on the pin clock's rise so that it adds no breakpoint of its own. The same window then keeps
DIN within 2 ps of its calibrated place in every run, and at ff_split in the 1 mA range the whole levels
run puts DIN 1.5 ps from tdec, where the last sign-off run had 44.8 ps.
