# levels, settle and power benches: device bypass made the levels wander at ss_hot

The sign-off run put the level error at ss_hot on a drift of up to 0.9 LSB between 100 and 250 ns of the
levels run, and the settle bench saw VBN move by 0.24 to 0.38 mV in a full-scale step. Neither was the
circuit. The three transient decks ran with `.option bypass=1`, so ngspice skipped re-evaluating a device
whose terminal voltages had moved by less than reltol of their value. VBN sits near 0.8 V, so every change
below about 0.8 mV left the 255 unit sources at stale currents, and the output jumped by up to 0.3 LSB
whenever they were finally updated. A short levels-like run at ss_hot in the 4 mA range (warm-up steps,
then the ramp to code 62, 340 ns) shows it. With bypass the error against the ideal line jumps between
neighbouring codes and VBN wanders by ±0.5 mV with no step to drive it. With bypass off, the errors fall on
a straight line (the gain error alone), agree within 0.0001 LSB with a run at reltol = 1e-4, and VBN stays
within 1 uV between steps. The decks now set bypass=0. The levels bench prints ramp_step_err_lsb, the worst
step of the ramp against the ramp's mean step, and the own row ramp_steps holds it under 0.1 LSB at every
corner, so a wandering level fails even where the endpoint rows would still pass.
