# model bench: copied unary transients put a DC spur in the 1 mA tone

The model bench records the switching transient of one unary cell (t7) and gives a copy to each of the
15 unary cells. In the first version every copy was moved by its own driver's SP/SN rise-fall
difference. t7 crosses about 13 ps later rising than the other drivers, and that difference does not
show in the output charge, so every copy carried about +0.74 fC per on/off pair. A full-scale tone at
95 MHz turns several unary cells on and off in every sample, and in the 1 mA range the DC bin of the
model's tone rose to −52 dBc (sfdr_db 52.1 at tt, sample 1), against −69.7 dBc in the transistor-level
tone. About −0.16 fC per pair is already enough for −56 dBc there. Copies without any offset fixed the
1 mA range (59.6 dBc) but put the DC bin of the 4 mA tone at −49.7 dBc, and a slow recovery of VBN and VBC
was ruled out because the output current is flat to 2 nA/ns before every edge.

The fix is a measurement. Over the two edges that flip every unary cell, each of the 15 cells turns on
and off once, so the bench reads their summed on/off charge from the output current. Each copy is now
moved by its driver's mean offset, and its rising and falling parts are split by the one offset that
gives the 15 copies that measured charge. At tt the model reads 56.3 to 62.5 dBc at 1 mA and 60.4 to
62.4 dBc at 4 mA over the four samples, and on the record of `make tone` without mismatch it agrees with
the transistors within 0.3 dB in both ranges. Sample 1 stays the weakest at every corner (50.9 dBc at
ss_cold, 1 mA), so the split is still an estimate where the drivers' offsets are large.

The shared split was still wrong on single draws, because the fifteen cells do not share one charge.
On sample 11 at ss_cold, 1 mA, the transistor tone read 54.59 dBc with 0.11 LSB of offset and the model
62.53 dBc without any. A run in which every unary cell switches alone on three draws showed each cell's
own on/off charge spanning 4.4 to 5.4 fC and following its driver's SP/SN crossings in the skew edges
(0.5 to 0.7 fC rms), while the shared split missed it by 1.2 to 1.8 fC rms. The first per-cell version
went wrong because it took the rise-fall latency from t7's lone edges and the crossings from the skew
edges, so t7's own residual (up to 0.76 fC) went into every copy. Each unary cell now has its own rise
and fall delay from its own crossings, with t7's mean latency for both edges, and the copies of t7's
transient carry no charge of their own. Sample 11 now reads 54.76 dBc with 0.111 LSB of offset. Sample 7
reads 53.13 dBc against 49.68 dBc from the transistors, because the cells' lone charges give only 0.11 of
its 0.20 LSB. The rest appears only when many cells switch together, which the model does not hold yet.
