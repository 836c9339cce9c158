# decoder flow: the stock output buffers broke the 1.5 ns window

The first pass of the decoder through the stock sky130hd flow gave slack_slow = −0.12 ns. The flow puts a
buf_2 on every output port, and at the slow corner (ss_100C_1v60, 5 % derate) that buffer adds about
0.25 ns to the clock-to-output path, which pushed the outputs past the 1.5 ns bound of the drivers' latch
window. flow/config.mk now sets BUFFER_PORTS_ARGS = -inputs, so only the inputs are buffered and all 19
outputs leave their dfrtp_1 flops directly into the 2.6 fF DIN load of one driver each. The flow bench
then reads slack_slow = 0.120 ns and slack_fast = 0.079 ns, with the 19 outputs within 24 ps of each
other at the slow corner (CI run of commit 32ebfc9).
