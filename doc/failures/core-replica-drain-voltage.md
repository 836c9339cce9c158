# gyra_core: full scale low because the replica's drains sat at V_GS

With the 16-unit replica diode-connected straight onto VBN, its drains sat at about 0.80 V while the array's
unit drains sat at V(CS), about 0.35 V. Channel-length modulation then made every unit carry less than the
replica, and a unary cell gave 244.9 uA for 250.98 uA of IREP at tt (2.4 % low in the 4 mA range, 2.9 % in
the 1 mA range), which a check against the ideal line of the range would fail (cell_ac bench and a whole-array
operating point). The replica now has its own 16-finger cascode, gyra_cell_r, with its gate on VBC, so its
drains sit at the cells' V(CS). The inl bench at tt then gives 200.18 mV of differential output at code 255 in
the 4 mA range against 199.99 mV ideal, and most of that 0.09 % comes from the bench's 10 Mohm across IREF.
