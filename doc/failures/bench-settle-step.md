# settle bench: the settling time read 140 ps early

The settle bench reads the time at which the output enters the ±0.5 LSB band for good. In the 4 mA range
that band is 0.8 mV on an output near 1.6 V, 0.05 % of the level, while the default tolerances hold each
time point to 0.1 %, and the 100 ps maximum step leaves only a few points on the tail. At tt on the
extracted core the bench gave 1.03 ns (1.05 ns with the digital decoder clock), and a run with
reltol = 1e-4 and a 10 ps maximum step gave 1.179 ns. A 10 ps step alone gives 1.180 ns, so the step, not
the tolerance, carried the error. The bench now runs with a 20 ps maximum step and trtol at 7, which reads
1.169 ns at about the old cost. The settle row's limit is 4 ns, so no verdict changed, but the figures of
the earlier sign-off runs (1.03 ns at tt, 1.29 ns at ss_cold) were low by about as much.

The figure is still the last time point outside the band, so it can read up to one 20 ps step early.
At tt all four steps read 1.169 ns, while interpolating across the band edge puts them at 1.180 to
1.182 ns. A time-step grid on the tails, which we tried to save CPU, reads them there as well (CPU time of
the benches, Settle and power benches). The figure now
interpolates across the band's edge, and the bench samples the tails with a 50 ps time-step grid, which
reads within 5 ps of the 20 ps maximum step at every corner at about two thirds of its CPU.
