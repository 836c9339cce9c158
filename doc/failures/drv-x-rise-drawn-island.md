# gyra_drv with the drawn slice: X rises 61 mV at ff_split

The driver's corner figures (X at most 59 mV up at ff_split and ss_cold) were made while gyra_slice gave
its X node 1.5 um² of junction over the three devices. The slice now takes the island as drawn,
0.695 um², so X has less capacitance and the same make edge lifts it further. drv_tran at ff_split
(`signoff sim signoff/gyra.toml drv_tran --corner ff_split`, schematic of commit ab5b200) gives 52 mV
down and 61.2 mV up against the plan's 60 mV, and ss_cold 59.1 mV up. The same deck edited back to the
old junction areas gives 58.6 mV, which confirms the cause. Three driver changes did not close it: the
output PMOS at 3.4 um gives 59.9 mV but lowers the crossing to 0.939 of VDDD and lets X dip 77.6 mV, and
the break pull-down at 1.5 or 1.9 um leaves 61.3 or 61.1 mV. A larger drawn island closes it, with
322 kohm of switched impedance against 392 kohm at ff_split in the cell bench, so the fix belongs to the
layout and stands on the pending list until then. The cell's margins already allow for 60 mV of X, and
the switch keeps 187 mV beyond that at ff_split.
