# gyra_bias testbench: false settling tail from trapezoidal integration

The first range-toggle run showed IREP settling in 775 ns, with a current of several microamperes flowing into the 255-unit gate load while VBN stood still to a microvolt. The same tail appears on a single gate driven by an ideal step, and it changes with the maximum time step, so it is trapezoidal ringing and not the circuit. With method=gear in the deck the same circuit settles in 115 ns at tt. To see it, run the bias_dc bench at tt with method=trap in place of method=gear.
