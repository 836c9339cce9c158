# gyra_drv: slow break edge at ss, X lifted at ff, and a slower complement side

The drv_tran bench gave a 174 ps fall at the switch gates at ss_hot (159 ps at ss_cold) against the
150 ps budget, an X rise of 64 mV at ff_split (60 mV at ss_cold) against 60 mV, and 2.1 to 2.4 ps between
a rising and a falling bit at the slow corners against the 2 ps skew budget.

The fall is the break edge, pulled by the 1.2 um output NMOS. It is now 1.7 um, which gives 143 ps at
ss_hot and still keeps the X dip at 50 mV or less. The X rise is not overlap current. SP's edge couples
into X through the off switch before it conducts, and the on switch's gate capacitance carries X's rise
over to SN, which its driver holds only through a PMOS on resistance. The bench's stand-in load (one
switch pair of 16 um, a 32 um cascode and a 32 um source) put 64 mV on X at ff_split, where the real
cell (16 gyra_slice leaves on 16 gyra_unit sources) gives 59 mV with the same driver, so the bench now
loads each driver with the real unary cell. The output PMOS is 3.8 um in place of 4 um, which slows the
make edge enough to keep X within 59 mV at ss_cold and ff_split.

The skew came from the latch. When a falling bit opens the pass gates, Q dumps its charge into D, and D
also drove the inverter that makes DBB, so DBB sagged while it was charging QB, and QB rose 2 ps after Q
does for a rising bit (ss_cold). The inverter that makes DBB now takes its input from DBI, a second
inverter on DB that replaces the dummy, so neither side of the latch feeds the other's source. The
rising and falling delays then differ by 0.18 ps at ss_cold and 0.07 ps at ff_split.
