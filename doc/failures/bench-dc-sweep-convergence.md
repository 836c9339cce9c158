# inl bench: every code of the DC sweep was solved from scratch

The 256-code DC sweep took about 15 minutes in the 1 mA range, with dynamic gmin stepping at every point,
and over 4 minutes in the 4 mA range, against a budget of 1 minute. In the kit's HSPICE-compatible mode
(ngbehavior=hsa, which the sign-off tool sets so that the models read right) ngspice solves every point of a
DC sweep as a fresh operating point instead of starting from the previous one. From ngspice's default start
the bias's high-impedance nodes (the IREP cascode node, VBN and VBC) need more than the 100 Newton iterations
that an operating point allows at the 1 mA bias current. No circuit was changed. The deck gives range-dependent
.nodeset guesses for the bias and core nodes (benches/include/nodeset.inc), so the first point converges
directly, and it clears the compatibility flags after the netlist is read, so the sweep continues from point to
point. The 1 mA sweep at tt then takes 1.5 minutes on a loaded machine, and its levels agree with the
from-scratch sweep to 15 nV (scratch runs of 81 codes).
