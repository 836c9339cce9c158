# inl bench: starting guesses named switch nodes that the slices removed

After the cells became sixteen gyra_slice leaves each, the inl deck stopped at once with ".nodeset syntax
error" on v(xdut.xcore.xcellu1.x), because each cell's X is now one node per slice (xs1.x to xs16.x).
The guesses for X were dropped rather than written out for all 304 slices. Guesses for every active
slice's X did not make the sweep faster (4.4 against 3.9 minutes for the 1 mA sweep at tt on a busy
machine), and the sweep converges without them. The guesses for the bias nodes follow the new bias
(VBP, PDM, POM, VBC, CSR and the new VCM). The 1 mA sweep at tt then gives an INL of 0.00012 LSB.
