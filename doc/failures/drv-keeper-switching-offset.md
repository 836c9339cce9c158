# gyra_drv: the latch keepers set each unary cell's on/off charge

The model bench at ss_cold in the 1 mA range gave sfdr_db from 48.96 to 62.53 dBc over 20 samples, and in
12 of them the DC bin was the largest spur. A transistor-level tone on the draw of sample 7 had 0.20 LSB
of differential offset over its record, while the static cell currents of that draw give 0.02 LSB. The
offset is charge that switching leaves behind. Each on/off pair of a cell moves a little more or less
charge into IOUTP than the ideal step, and the error changes from draw to draw.

Each cell's error follows its driver's SP/SN crossing. With every unary cell switched alone on the draws
of samples 7 and 11, the pair charge of a cell tracked its cell current times its crossing's fall time
less its rise time (correlation 0.90 and 0.92, slope 0.96 and 1.05), and the per-cell charges spanned 4.4
to 5.4 fC. Over the 20 samples of the model bench the mean pair charge of the 15 unary cells
(unary_pair_charge_fc) followed the same product averaged over the 15 drivers with a correlation of 0.93.
The rise-fall asymmetry of one driver had a standard deviation of 20.6 ps, pooled over the 20 draws.

We found the devices behind it with one driver on one unary cell at ss_cold and 1 mA, every device at its
nominal threshold but one, which was shifted by its own σ through a source in series with its gate. The σ
is the kit's, and the kit multiplies the mismatch term of an nfet_01v8 by a small-geometry factor (4.15
at 0.42/0.15 um, 2.36 at 1/0.15 um), so the NMOS keepers of the latch carry 55 mV. The keepers matter
because a PMOS pass gate cannot pull a latch node below its own threshold. The falling node was pulled
down by the keeper, MLN2 for a rising bit and MLN1 for a falling one, so each keeper timed one direction
alone.

| Device (ss_cold, 1 mA, one σ) | σ(V_T) | Pair charge, first cut | Pair charge, now |
|---|---|---|---|
| MLN1, MLN2, latch keepers (0.42/0.15 um) | 55 mV | ±0.70, ±0.63 fC | ±0.04 fC |
| MSP, MSN, the 16 switch fingers of one side together | 5.1 mV | ±0.32 fC | ±0.33 fC |
| MAP2, MBP2, series pull-ups of A and B | 15 mV | ±0.19 fC | ±0.20 fC |
| MON1, MON2, break pull-downs | 12.7 mV | ±0.13 fC | ±0.14 fC |
| MAN1, MBN1, make pull-downs | 20 mV, now 11 mV | ±0.12, ±0.10 fC | ±0.06 fC |
| MNQ, MNQB, the new NMOS pass halves | 20 mV | | ±0.02 fC |
| every other device | | below 0.05 fC each | not rerun |
| sum for one cell (for the mean of 15 cells) | | 1.12 fC (0.29 fC) | 0.61 fC (0.16 fC) |

The sum over the first cut's devices gives 19.5 ps of rise-fall spread per driver and 0.29 fC for the
mean of 15 cells, against 20.6 ps and 0.27 fC in the model bench, so the table accounts for the offset.
The bias was ruled out as well. Its devices written with m=N carry one draw scaled by 1/√N, which is what
N fingers give. Over 100 draws of the bias alone at ss_cold in the 1 mA range, IREP spread by 1.08 % with
the m copies and by 1.05 % with one instance per finger, VBN by 0.75 and 0.71 mV, and VBC by 18.9 and
23.1 mV. The bias is shared by every cell in any case, so it cannot give one cell's edges a different
charge.

Each pass gate now has an NMOS half (MNQ and MNQB, 1/0.15 um, gate on CKB), so the data inverters pull
the falling latch node and the keepers only hold. MAN1 and MBN1 went from 1 to 2 um, which halves their σ
and lets A and B fall earlier, so the make still comes well before the break. The sum for the new driver
(0.16 fC for the mean of 15 cells) is above what the model bench now measures (0.11 fC), so the
single-cell run overstates the switch pair's part somewhat. Two other fixes were tried and rejected.
Longer keepers (0.84/0.3 um) slowed the latch by 280 ps and still moved 0.5 fC per σ. Series pull-ups of
2 um beside the NMOS halves brought the break so close to the make that X dipped 148 mV at ff_split
(drv_tran).

The model bench on the same 20 draws (`signoff sim benches/model/gyra_model.toml model --corner ss_cold
--at rng=0 --samples 20`, gyra_core extracted, bias and drivers as schematics) gives the figures below.
The first cut is commit d2e01df and the fix is commit 578b85d.

| Model bench, ss_cold, 1 mA, 20 samples | First cut | Now |
|---|---|---|
| unary_rise_fall_spread_ps, range over the samples | 32.9 to 96.7 ps | 15.0 to 45.7 ps |
| rise-fall asymmetry of one driver, σ pooled over the draws | 20.6 ps | 8.0 ps |
| unary_pair_charge_fc, range (mean, σ) | −0.70 to +0.31 fC (−0.15, 0.27) | −0.37 to +0.06 fC (−0.15, 0.11) |
| probe_pair_charge_fc, range | −2.51 to +3.43 fC | −0.88 to +2.08 fC |
| sfdr_db, range | 48.96 to 62.53 dBc | 54.45 to 62.60 dBc |
| samples where the DC bin is the largest spur | 12 | 7 |

The driver's share of the offset is now about a third of what it was. Two parts are left. The mean pair
charge over the draws, −0.15 fC, is the same in both versions, so it does not come from the drivers'
mismatch, and its source has not been found yet. The switch pair is the largest random term. Both
switches conduct during the make-before-break overlap, and the one with the lower threshold takes more of
the current at both edges, so its share does not cancel over a pair. Sample 7 is still the worst draw at
−0.37 fC. By the ratio of its transistor-level tone (0.20 LSB at −0.70 fC) that is about 0.1 LSB of
offset, against a budget of 0.05 LSB. With the new driver the model bench also ran at ss_cold in the 4 mA
range over the same 20 samples, and sfdr_db came out at 57.60 to 62.46 dBc, with the DC bin the largest
spur in two of them. The other corners have not been run with it yet.

The drv_tran bench keeps every budget of the driver at the four corners (design note) except X's rise at
ff_split, which is 61.7 mV against 60 mV (61.2 mV in the first cut). The worst edge is 148 ps at ss_hot.
The two added devices cost no simulation time. The model bench's deck of sample 1 took 131.6 CPU-s with
the first driver and 114.5 CPU-s with the new one, run one after the other on the same machine.
