# inl bench: leaving the drivers out changed the mismatch draws

The INL bench now drives the switch gates from the code and leaves the drivers out. We first compared
the new deck with the old one by the wrong column of the written table (the code, not the output), and
took the levels for unchanged. They are unchanged at nominal, within 0.0004 LSB at tt in the 4 mA range.
The mismatch samples are not the same draws: ngspice hands out the mismatch values in netlist order, so
with the drivers' devices gone the core's devices take other values from the same seed. The first sample
at tt in the 4 mA range reads 0.056 LSB of INL against 0.084 LSB before, and the worst of the 20 samples
in the CI run of commit ab5b200 is 0.116 and 0.217 LSB (4 and 1 mA) against 0.090 and 0.168 LSB at commit
5dd5108. These are a new fixed-seed set of the same statistics and stay far inside the 0.8 LSB limit and
the 0.5 LSB stretch. Any change to the netlist's order or device count reshuffles the draws this way,
so a comparison of mismatch samples between two netlists must compare their statistics, not sample by
sample.
