# Dynamic linearity at 96 MHz

We check GYRA's dynamic linearity with a coherent full-scale tone through the whole DAC on transistors,
and we trace the cause of a spur with short runs of the glitch bench. On the first cut the tone at tt
fell far below the 54 dBc budget in the 1 mA range. The cause was gate charge that the binary cells'
dummy switch fingers coupled into the outputs. The redrawn cells (sixteen slices each, the binary cells'
dummy slices with the cascode off and half of them crossed) cancel that charge in pairs, and the tone
now sits at the ideal limit of its record in both ranges. Every figure here is from the schematic
(xschem leaves with junction areas and the estimated wire loads) at tt.

## The tone

`make tone` runs benches/tone.sp in both ranges and prints, for each, the figures of scripts/sfdr.py.
The codes come from scripts/patterns.tcl and reach the drivers through the d_cosim decoder, as in the
levels bench.

| Part | Codes | Purpose |
|---|---|---|
| warm-up steps | 0, 255, 0 | the decoder alignment of the levels bench |
| warm-up | the last 48 codes of the record | VBN recovers (its time constant is about 36 ns at 1 mA), and the record starts in its periodic steady state |
| record | 256 samples, 123 cycles at 200 MS/s (96.09 MHz), round(127.5 + 127.5 sin(2π(123n + 0.5)/256)) | the part that is analysed |

The half step of phase keeps every sample off a rounding tie. scripts/sfdr.py takes V(IOUTN) − V(IOUTP)
over exactly the 256 periods that start at the CLK falling edge of the first record sample, resamples it
evenly at 64 points per sample, and takes its power spectrum without a window, since the record is
coherent. sfdr_db is the fundamental against the largest other bin from DC to fs/2. sfdr_ideal_db is the
same analysis of the same codes through an ideal zero-order hold. Both therefore carry the hold's sinc,
which puts the fundamental 3.6 dB below a spur near DC. The ideal limit of this record is 60.08 dBc, set
by a quantization spur at 35.2 MHz. Note that DC counts as a spur, so a differential offset would show.
A run took about 38 CPU-minutes per range on the schematic and 58 minutes on the extracted core.

| Tone at tt (schematic) | sfdr_db | Ideal limit | Largest spur |
|---|---|---|---|
| 1 mA range, cells of the first cut (commit d90c133) | 47.50 dBc | 60.08 dBc | 64.8 MHz, the alias of the ninth harmonic |
| 1 mA range, redrawn cells | 59.99 dBc | 60.08 dBc | 35.2 MHz, the quantization spur |
| 4 mA range, redrawn cells | 60.13 dBc | 60.08 dBc | 35.2 MHz, the quantization spur |

On the drawn core the tone holds. `make tone` on the benches of commit ab5b200, with gyra_core extracted
from its drawing and the bias and drivers as schematics, gives these figures. That deck also has the
digital decoder clock and the event breakpoints of the CPU note, and no kit buffers on DIN.

| Tone at tt, extracted core | sfdr_db | Ideal limit | Largest spur |
|---|---|---|---|
| 1 mA range | 59.53 dBc | 60.08 dBc | 71.1 MHz |
| 4 mA range | 59.82 dBc | 60.08 dBc | 35.2 MHz, the quantization spur |

On the first-cut cells, six more spurs lie within 2.7 dB of the largest, the third harmonic's alias
among them at −49.1 dBc. Earlier tones on other records had put the first cut between 39 and 45 dBc in
this range. The redrawn cells were run from commit fe10f82 with the tone bench added. Their spurs at the
aliases of the third and fifth harmonics (88.3 and 80.5 MHz) read −75.5 and −72.2 dBc in the 1 mA range
and −73.2 and −71.9 dBc in the 4 mA range, against −74.4 and −74.0 dBc in the ideal record, and the
differential offset reads −69.7 and −69.1 dBc.

## The glitch bench

benches/glitch.sp runs gyra at tt with its own drivers, bias and core. The decoder outputs come from kit
buffers and hold code 112 (T0 to T6 high, T8 to T14 low) except T7 and the four binary bits, so only
five cells and their drivers move and a run takes about 3 CPU-minutes. We keep the whole netlist,
because the kicks on VBN and VBC need the real bias, array and replica. The codes step once per cycle:

```
112 112 113 112 120 112 128 112 127 127 128 127 112 112
```

That gives the 1-unit cell, the 8-unit cell and a unary cell (U8) switched on and off alone, the four
binary cells together, the major carry in both directions and two cycles without a step. For each cycle
the bench integrates the differential output against its settled level, read at 90 % of the cycle. A
linear DAC gives an area of −step × τ, with one delay τ for every cell. We take τ and the LSB from the
unary step up and down, and what is left of each area is charge that no linear response gives. The bench
prints it in LSB periods (I_LSB × 5 ns), which is 20 fC in the 1 mA range and 78 fC in the 4 mA range.
The bench also prints how far each binary cell's SP/SN crossing leads the unary cell's, the largest move
of VBN and VBC over the cycle of the unary step, and the excursion of X in the first slice of U8 and of
the 1-unit cell.

Runs that should agree give residual charges within about 0.03 LSB periods of each other in the 1 mA
range, because the bias is still settling from the start of the run and the settled levels drift by up
to 0.2 LSB over it. Anything below 0.05 LSB periods therefore reads as zero.

To see what such a charge does to the tone, we added q LSB periods to the record's codes for every cell
that switches, signed by its direction, and took the same spectrum (a short numpy calculation, no
simulation). One LSB period per switching cell gives about 43 dBc, with the largest spurs at the aliases
of the fifth and third harmonics, which is the pattern that the first cut showed. A charge of q on every
flip of a binary bit, whatever its weight, gives 46 dBc at q = 1 and 56 dBc at q = 0.25.

## The candidates

Each run below is the glitch bench at tt on the schematic. The first-cut cells are the netlist of commit
d90c133, where each cell had one X and the binary cells' dummy fingers were shorted devices on IOUTP
(gate SP) and IOUTN (gate SN). The variants change one thing in the redrawn cells and were run from a
copy of the tree, not from a commit.

| Glitch run, tt | Range | Carry up, down | 112→127, 127→112 | 1-unit cell on, off | 8-unit cell on, off | No step (127) |
|---|---|---|---|---|---|---|
| first-cut cells | 4 mA | +0.571, −0.553 | −0.527, +0.530 | −0.174, +0.155 | −0.085, +0.113 | −0.002 |
| first-cut cells | 1 mA | +2.254, −2.232 | −2.220, +2.267 | −0.685, +0.656 | −0.374, +0.375 | +0.005 |
| redrawn cells | 4 mA | −0.004, +0.017 | +0.020, −0.007 | +0.010, −0.024 | −0.004, +0.009 | +0.000 |
| redrawn cells | 1 mA | −0.016, +0.033 | +0.034, −0.058 | +0.024, −0.009 | −0.005, +0.002 | −0.000 |
| redrawn cells, every dummy slice straight | 1 mA | +1.166, −1.165 | −1.122, +1.154 | −0.339, +0.359 | −0.191, +0.182 | −0.002 |
| redrawn cells, 10 nF on VBN and on VBC | 1 mA | −0.028, +0.032 | +0.059, −0.051 | +0.013, −0.027 | +0.002, −0.012 | +0.018 |
| redrawn cells, 7 fF more on every X | 1 mA | −0.025, +0.033 | +0.057, −0.057 | +0.033, −0.014 | +0.013, −0.003 | +0.002 |

Residual charge in LSB periods.

| Glitch run, tt | Range | τ | 1-unit cell leads, on, off | 8-unit cell leads, on, off | VBN, up, down | VBC, up, down | X of U8, rise, dip | X of the 1-unit cell, rise, dip |
|---|---|---|---|---|---|---|---|---|
| first-cut cells | 4 mA | 515 ps | 5.2, 5.6 ps | 2.8, 3.0 ps | | | 44, 20 mV | 46, 13 mV |
| first-cut cells | 1 mA | 550 ps | 2.9, 3.1 ps | 1.5, 1.6 ps | | | 76, 36 mV | 73, 32 mV |
| redrawn cells | 4 mA | 509 ps | 4.8, 5.2 ps | 2.6, 2.8 ps | 0.47, 0.17 mV | 0.024, 0.005 mV | 44, 20 mV | 50, 17 mV |
| redrawn cells | 1 mA | 542 ps | 2.5, 2.6 ps | 1.3, 1.4 ps | 0.21, 0.08 mV | 0.029, 0.019 mV | 76, 36 mV | 77, 36 mV |
| redrawn cells, every dummy slice straight | 1 mA | 545 ps | 2.5, 2.6 ps | 1.3, 1.4 ps | | | 76, 36 mV | 77, 36 mV |
| redrawn cells, 10 nF on VBN and on VBC | 1 mA | 550 ps | 2.5, 2.6 ps | 1.3, 1.4 ps | below 0.001 mV | below 0.001 mV | 76, 36 mV | 77, 36 mV |
| redrawn cells, 7 fF more on every X | 1 mA | 608 ps | 3.8, 4.2 ps | 2.1, 2.3 ps | | | 40, 15 mV | 40, 13 mV |

The kicks of the first-cut runs and of the variants were taken by an earlier version of the bench over
the whole run, which also counts the bias settling from the start, so they are left out except where
that bound is small enough to say something.

**Binary dummies: confirmed.** On the first-cut cells the major carry moves 0.57 LSB periods in the 4 mA
range and 2.25 in the 1 mA range, four times as many LSB periods, so it is a charge of fixed size, about
44 fC. It comes from the binary cells alone and scales with their dummy count: 13 fC for the 1-unit
cell's 15 dummy fingers and 7.3 fC for the 8-unit cell's 8, about 0.9 fC each, with the sign of the
switch that the dummy's gate follows. The redrawn cells leave at most 0.06 LSB periods in any step,
about 40 times less. With every dummy slice straight, the redrawn cells give half of the first cut's
charge, 0.46 fC per dummy slice. That is the gate-drain overlap alone, because the redrawn dummy slice
has its source on the floating X, where the first cut's shorted finger had both ends on the output.

**Driver feedthrough: the same mechanism, no other part.** The driver's edge reaches the outputs through
the switches' gate-drain overlap. Through the active slices this charge follows the weight, so it adds
to τ and does no harm. Through the dummies it did not follow the weight, which is the cause above. A
held cell sees the clock too, but the cycles without a step read zero at 112 and at 127, so the
feedthrough of the clock into held cells does not depend on the code.

**Charge on X: rejected.** X moves by the same amount in a unary slice and in the 1-unit cell's active
slice (76 and 36 mV against 77 and 36 mV in the 1 mA range), so its charge follows the number of active
slices. With 7 fF more on every X, about three times its capacitance, τ grows by 66 ps and the residual
charge stays where it was.

**Kicks on VBN and VBC: rejected.** With 10 nF on each, the kicks vanish and the residual charges stay
within the bench's repeatability. The tone confirms it: with the real VBN, its spurs are those of the
ideal record.

**Rising against falling cells: rejected.** A cell switched on and off leaves opposite charges, the
major carry (one cell rising against four falling) is the sum of its parts within 0.04 LSB periods on
the first-cut cells, and no step leaves a charge of its own sign in the redrawn cells.

## What is left

The 1-unit cell has 15 dummy slices, which cannot split evenly. Seven are straight and eight crossed, so
the odd crossed slice cancels the overlap charge of the cell's own active slice, and the cell couples
none where it should couple 1/16 of a unary cell's. That is about one dummy's charge, 0.02 LSB periods
in the 1 mA range, which is what the bench reads for the 1-unit cell and far below what the tone can
resolve. Wiring the odd slice with both drains on one output would cancel it, but it would leave one
output with a drain more than the other, so we keep the loads alike instead.

The binary cells switch early. A dummy slice carries no current and its X floats, so its switches draw
less gate charge than those of an active slice, and a binary driver sees less load than a unary driver.
The lead follows the dummy count (15 in the 1-unit cell, 8 in the 8-unit cell), and the first-cut cells
showed the same. The 1-unit cell leads a unary cell by 4.8 to 5.2 ps in the 4 mA range and 2.5 to 2.6 ps
in the 1 mA range, the 8-unit cell by about half of that, against the plan's 2 ps skew budget. The lead
moves at most 15 LSB × 5.2 ps, or 0.016 LSB periods, which the tone does not see, but the budget is
missed. The cure that the 130-nm DAC paper uses (section IV-C) is dummies that carry current in
saturation. In GYRA that needs a unit source under every dummy slice, with straight and crossed slices
in equal number so that their currents cancel, which the cells cannot provide alone.
