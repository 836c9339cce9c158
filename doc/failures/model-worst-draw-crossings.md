# model: on the worst draw the crossings overstate the switching offset

With the NMOS pass halves in the driver's latch, `make sfdr_yield` put every one of its 160 draws at
55.51 dBc or more, and the worst was ss_cold, 1 mA, sample 7 (commit 11b1b94). A transistor-level tone on
that draw through the model bench's own deck read 59.37 dBc, with the 71.1 MHz spur largest and
−0.050 LSB of offset. The model read 55.35 dBc on the same record, DC largest, with −0.102 LSB. That is
4.02 dB apart, against the 3 dB the model must hold.

The model gives each unary cell the on/off charge I_k (D_f,k − D_r,k), with the delays taken from the
cell's own SP/SN crossings in the two skew edges. With the first latch the crossings' asymmetry spanned
about ±40 ps at ss_cold and explained each cell's charge with a correlation of 0.85 to 0.93. The new
latch took one driver's asymmetry to about 8 ps rms. We switched every unary cell alone on and off on this
draw (the bench's deck with 30 more edges), and each cell's own charge now follows its skew-edge
crossings with a correlation of only 0.45 and a slope of 0.46. The cells' lone charges average
−0.20 fC, while the crossings give −0.30 fC. What is left follows the switch pair's threshold mismatch,
which the block runs of the driver put at ±0.33 fC a pair per σ and which SP − SN cannot show.

Put into the model's parameter file as each cell's rise-fall difference, the lone charges give 59.16 dBc
and −0.066 LSB, 0.22 dB from the transistors. The mechanism is right and the estimate is not. The lone
runs cost about 150 CPU-s more a model run, which the CI budget does not allow, so the bench keeps the
crossings, and the miss stands on the pending list (sfdr_draw). The model errs on the safe side here,
because it overstates the offset. A per-cell measure of the switch pair's split during the overlap, taken
from edges that the bench already runs, is the next thing to try.
