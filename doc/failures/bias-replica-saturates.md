# gyra_bias: unit replica weaker than the unit lets VBC run away

When the cell's unit grew from W=5 to W=7 while the VBC replica kept W=5 units, the replica could no longer sink its leg current in triode at 1 mA, so CSR jumped to 0.51 V and the CS margin read 490 mV. The replica now uses the cell's unit size, four units carrying about 2.3 I_LSB at 4 mA (about 57 % of their saturated current) and 3.2 I_LSB at 1 mA (81 %), so any change of the unit size must be copied into MRU and MRC. To see it, enter MRU with W=5 in the bias schematic and run the bias_dc bench at tt in the 1 mA range.
