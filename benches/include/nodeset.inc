* Starting guesses for the bias lines, by range
* From ngspice's default start the bias needs gmin stepping in the 1 mA range, and with VBN and VBC
* set the first operating point converges directly. Keep the list short: on every load of an
* operating point's first phase, ngspice visits each node once per nodeset, so the 29 guesses that
* stood here took 80 % of an operating point's time, and the guesses on the cells' tails sent the
* first code of the INL sweep to gmin stepping.

.nodeset v(xdut.vbn)={0.67+0.139*rng}
.nodeset v(xdut.vbc)={1.019+0.206*rng}
