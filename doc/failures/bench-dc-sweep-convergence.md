# inl bench: every code of the DC sweep needed gmin stepping in the 1 mA range

The 256-code DC sweep took about 15 minutes in the 1 mA range, because each point went through dynamic gmin
stepping, against 1.5 minutes in the 4 mA range. In the kit's HSPICE-compatible mode (ngbehavior=hsa, which
the sign-off tool sets) ngspice solves every point of a DC sweep from its default starting voltages rather than
from the previous point. From there the bias's high-impedance nodes (the IREP cascode node, VBN and VBC) need
more than the 100 Newton iterations that an operating point allows at the lower bias current, while the same
circuit converges in a few iterations from a nearby point. The deck now gives range-dependent .nodeset guesses
for the bias and core nodes (benches/include/nodeset.inc), and each code converges directly in about 24
iterations at both ranges. No circuit was changed.
