# cell_ac bench: the off switch's path was left from the unsliced cell

When the cell was cut into sixteen gyra_slice leaves, the cell_ac deck kept reading one device as
xcellon.xmsn, which no longer exists. ngspice stops on that line, so `signoff sim signoff/gyra.toml
cell_ac --corner tt --schematic` failed and `make plots` with it, and the crossed-corner runs had to use a
corrected copy. The zone-3 estimate beside it also still counted one switch pair and one cascode as the
whole cell, so it predicted 2000 to 3600 kohm against 390 to 700 kohm simulated. The deck now reads the
first slice's off switch and counts C0 and C1 over all sixteen slices. At tt it predicts 550 kohm of
switched impedance at 100 MHz against 548 kohm simulated.
