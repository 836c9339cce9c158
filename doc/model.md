# GYRA real-number model

model/gyra_model.sv is a real-number SystemVerilog model of GYRA that runs at a fixed time step. We use
it for what a transistor run cannot do in CI: the SFDR of a long coherent tone at every corner and
mismatch sample, and the decoder's self-checking bench. The model knows nothing of its own. Every number
in it comes from the model bench, which simulates the netlist of the same corner, sample and range.

## Equations

Each of the 19 cells k carries a current I_k, a rising delay D_r,k and a falling delay D_f,k from CLK
falling, a conductance and a capacitance (G_on, C_on) towards the output it is steered to and (G_off,
C_off) towards the other one, a switch-node charge constant C_sw,k, and its recorded rising and falling
transients. The decoder's outputs pass the driver latches while CLK is low, and a cell switches D_r,k or
D_f,k after the edge that passes its new state. Each output x (IOUTP or IOUTN) is then a single node:

| Quantity | Value |
|---|---|
| conductance g_x | 1/R_load + Σ G of every cell, on or off as it is steered |
| capacitance c_x | C_load + C_out + Σ C of every cell |
| source s_x | Σ I_k of the cells steered to x, plus their recorded transients |
| settled voltage | V_set = VDDA − s_x / g_x |
| one step h | V_x ← V_set + (V_x + q_x / c_x − V_set) · exp(−h g_x / c_x) |

The update is exact for a source held over the step, so it stays stable for any load. A cell that
switches within a step contributes to each side for the part of the step that it spent there, so timing
resolves finer than the step. When it switches, the output that it joins takes the charge
q = C_sw (V_left − V_joined) of its switch source node, which is what the zone-3 relation of the 130-nm
DAC paper (section III) counts as the cell's distortion at high frequency. The recorded transient is the
cell's output current on each side minus the ideal step at its delay, so it carries feedthrough and
glitch, and it is replayed from the latch edge at every switch.

A cell whose rise comes later than its fall gives IOUTP less charge than the ideal step in every on/off
pair, by q_k = I_k (D_f,k − D_r,k), and IOUTN as much more. Over a tone these charges add up to a
differential offset, which is the DC bin of sfdr_db. In the 1024-sample tone the unary cell t7 turns on
487 times, so t7 rising 100 ps after it falls moves the 4 mA tone by −0.152 LSB (a unary cell carries
16 LSB of current, and the record lasts 5.12 us).

The model's reader and its parameters are in the package gyra_model_pkg (model/gyra_model_pkg.sv), so
the module itself holds only the cells, their latches and the two outputs.

The parameter file begins with the line `gyra_model_parameters 2`. Each of the 19 cells has one line
`cell K WEIGHT I DELAY_RISE DELAY_FALL G_ON C_ON G_OFF C_OFF C_SW` in SI units, and a wave line
`wave K rise|fall p|n DT SAMPLES...` holds one recorded transient. A missing, repeated or short cell line,
a word that is not a number, or a negative delay stops the model with the line it found.

## Parameters

The model bench (model/model_bench.tcl, deck model/model_bench.sp) runs one ngspice session through
the header and netlist that signoff gives it, so the model and the transistor levels share one mismatch
draw. It writes model.par and levels.dat and then runs model/model_run.tcl.

| Parameter | Block run |
|---|---|
| I_k | DC sweep of the whole netlist that steers each cell alone to IOUTP (19 points) |
| levels | the same sweep on the 32 codes round(255 k/31) |
| G, C and C_sw | AC at 95 MHz into IOUTP through a 0 V source at code 0 and with one unary cell, the 8-LSB cell or the 4-LSB cell alone |
| D_r,k, D_f,k and transients | a transient of eight conversion edges through the real drivers |

The transient moves one unary cell (t7), the 8-LSB cell and the 4-LSB cell on and off by themselves,
and then flips every unary cell and back. In those two skew edges each unary cell rises once and falls
once, which gives every unary driver its own SP/SN crossing in both directions. Each unary cell's rise
and fall delay is its own crossing plus one latency, t7's mean charge delay in its lone edges less its
mean crossing in the skew edges. The charge delay is where an ideal step carries the same
differential charge as the recorded edge. Every unary cell then plays t7's recorded transient, moved
to its own delays and taken against them, so the copies carry no on/off charge of their own. The binary
cells keep their mean delay for both edges, and their recorded transients carry their rise-fall
difference.

We chose the crossing at SP = SN against a run in which every unary cell switches alone on and off on
three draws at ss_cold, 1 mA (samples 7, 10 and 11, the model bench's own deck, header and extracted
netlist with 30 lone edges added).
Each cell's own on/off charge follows I_k times its fall crossing less its rise crossing:

| Candidate for each cell's on/off charge | Sample 7 | Sample 10 | Sample 11 |
|---|---|---|---|
| own crossings in the skew edges (taken) | 0.71 fC rms, mean +0.07 | 0.51 fC rms, mean −0.02 | 0.66 fC rms, mean +0.18 |
| t7's lone charge moved by crossing differences | 0.72 fC rms, mean −0.16 | | 1.01 fC rms, mean +0.79 |
| one shared charge from the skew edges' sum | 1.77 fC rms | | 1.19 fC rms |

The charges themselves span 4.4 to 5.4 fC over the fifteen cells, and the correlation with the crossings
is 0.85 to 0.93 with a slope of 1.06 to 1.11. A crossing weighted over a steering band of SP − SN (tanh
widths of 25 to 200 mV) or read from a cubic through the time points did not do better (0.65 to 0.79 fC
rms). t7's own lone edges put its charge 0.07 and 0.76 fC away from what its crossings give on samples
7 and 11, which is why only its mean latency is used. The residual of about 0.6 fC rms is not in SP − SN.
On sample 10 it follows the difference between the rise and the fall in how far the higher of SP and
SN dips (correlation 0.63), which points at the switch source node, but gates.dat holds only SP − SN.

The bench prints unary_pair_charge_fc (the skew edges' summed charge over 15) beside
unary_cell_charge_fc (the mean of the cells' own charges) and probe_pair_charge_fc (t7's lone charge)
beside probe_cell_charge_fc (t7's charge from its crossings), so every run shows how well the crossings
hold. Note that the skew sum is not what the tone sees either: it moves with the number of cells that
switch together (sample 7: −0.70 fC a cell in the skew edges, −0.46 fC alone, −0.39 fC from the
crossings).

The 2-LSB and 1-LSB cells are plain steps at the 4-LSB cell's delay, without admittance or transient,
because they measured below 0.25 fF and within 18 ps of it. On the same run that approximation moved the
1 mA tone by 0.75 dB and the 4 mA tone by less than 0.2 dB.

## Figures

model/model_run.tcl plays three code lists through the decoder and the model. Each of the 32 level
codes is held four cycles and read at 90 % of its last period, and model_err_lsb is the worst difference
from the transistor levels in LSB of their endpoint line. sfdr_db comes from a 1024-sample coherent tone
of 487 cycles (95.1 MHz), round(127.5 + 127.5 sin(2π(487n + 0.005)/1024)), whose own last 16 codes run
first so that the record starts in its steady state. The phase of 0.005 only parts the two rounding ties
of the zero-phase tone, and the ideal model reads 62.35 dBc on it. sfdr_tone_db is the same analysis on
the record of `make tone`. Both use scripts/sfdr.py, which counts DC as a spur. offset_lsb and
offset_tone_lsb are the record's mean differential output less the mean of its codes on the transistor
levels' endpoint line, in LSB of that line. A DC bin that limits sfdr_db follows from it, because the
hold leaves 85.1 LSB of fundamental: 0.20 LSB of offset gives 49.6 dBc.

## Rows

The rows sfdr, sfdr_stretch and model_error run in CI with the rest of signoff/gyra.toml, four fixed-seed
samples at every corner in both ranges, and the own row sfdr_nominal runs the bench at tt without
mismatch for the model's planted fault. In the 2-core CI run of commit 9bec080 the 32 sampled runs read
60.76 dBc at worst (ss_cold, 1 mA, sample 2), so sfdr and its stretch row are met everywhere, and
model_error reads 0.0221 LSB at worst (ff_split, 4 mA, sample 3). sfdr_nominal reads 62.39 dBc at 1 mA and
62.36 dBc at 4 mA.

## Switching offset over 20 draws

The drivers' rise-fall mismatch sets each unary cell's on/off charge, and the sum over a tone is the
switching offset. We ran the model bench at ss_cold in the 1 mA range over 20 fixed-seed samples
(`signoff sim benches/model/gyra_model.toml model --corner ss_cold --at rng=0 --samples 20`, extracted
core, schematic bias and drivers), once with the shared split of the commit before the per-cell delays
and once with each cell's own delays:

| Model, ss_cold, 1 mA, 20 samples | Shared on/off charge | Own rise and fall delays |
|---|---|---|
| sfdr_db, worst (sample) | 48.96 dBc (7) | 50.08 dBc (10) |
| sfdr_db, median | 59.65 dBc | 58.29 dBc |
| samples below 54 dBc | 4 (1, 7, 8, 10) | 4 (1, 7, 8, 10) |
| samples whose largest spur is DC | 12 | 13 |

Two of these draws have a transistor-level tone on the same draw, which the model must meet within 3 dB:

| Draw | Transistors | Shared on/off charge | Own rise and fall delays |
|---|---|---|---|
| sample 7 | 49.68 dBc, 0.20 LSB | 48.96 dBc | 53.13 dBc, −0.133 LSB |
| sample 11 | 54.59 dBc, 0.11 LSB | 62.53 dBc | 54.76 dBc, +0.111 LSB |

Sample 11 now agrees, and sample 7 does not. On sample 7 the cells' own lone charges give only 0.11 LSB
of the transistors' 0.20 LSB over the tone, so the rest does not come from any one cell switching alone.
The skew edges show an excess of the same sign on that draw (−0.70 fC a cell against −0.46 fC alone),
which points at a charge that depends on how many drivers switch together. The model does not hold that
yet, and the 54 dBc yield stays at 16 of 20 draws.

The cause was in the drivers, and the latch now has NMOS pass halves (drv-keeper-switching-offset
failure note). On the same 20 draws the model's worst sfdr_db went from 48.96 to 54.45 dBc with the
shared charge. With the new latch and each cell's own delays, `make sfdr_yield` ran the model bench over
20 samples at every corner in both ranges (160 runs on commit 11b1b94, six at a time):

| Corner, range | Worst sfdr_db (sample) | Median | Best | Below 54 dBc | Largest offset |
|---|---|---|---|---|---|
| tt, 1 mA | 60.41 dBc (16) | 62.30 | 62.60 | 0 | 0.057 LSB |
| tt, 4 mA | 62.28 dBc (9) | 62.34 | 62.46 | 0 | 0.035 LSB |
| ss_cold, 1 mA | 55.51 dBc (7) | 61.67 | 62.60 | 0 | 0.101 LSB |
| ss_cold, 4 mA | 57.43 dBc (7) | 62.32 | 62.45 | 0 | 0.081 LSB |
| ss_hot, 1 mA | 57.70 dBc (7) | 62.26 | 62.55 | 0 | 0.079 LSB |
| ss_hot, 4 mA | 59.80 dBc (7) | 62.34 | 62.42 | 0 | 0.061 LSB |
| ff_split, 1 mA | 60.58 dBc (8) | 62.30 | 62.56 | 0 | 0.057 LSB |
| ff_split, 4 mA | 62.29 dBc (10) | 62.35 | 62.43 | 0 | 0.024 LSB |

Every one of the 160 draws holds 54 dBc, the worst by 1.51 dB. The switching offset itself still reaches
0.101 LSB on the worst draw against the plan's 0.05 LSB, which stands on the pending list. model_err_lsb
stays at 0.026 LSB or less over all 160 runs. A model run took 105 CPU-s on average there, on a machine
running eight simulations at once.

### The worst draw on the transistors

The script of `make sfdr_draw` (model/model_draw.tcl) ran a transistor-level tone on the worst of the
160 draws (ss_cold, 1 mA, sample 7; we started it on that run before the yield had finished, and the
finished yield kept it as its worst) through that run's own deck, header and netlist, with its DC, AC and edge analyses replaced by the record
of `make tone` (307 codes, of which the last 256 are analysed), and compared the model's run of the same
record. The tone took 2050 CPU-s.

| Same draw, record of `make tone` | sfdr | Largest spur | Offset |
|---|---|---|---|
| transistors | 59.37 dBc | 71.1 MHz | −0.050 LSB |
| model, each cell's delays from its own crossings | 55.35 dBc | DC | −0.102 LSB |
| model, each cell's charge from its lone on/off run (30 more edges) | 59.16 dBc | DC | −0.066 LSB |

The model misses by 4.02 dB, beyond the 3 dB it must hold, and on the safe side: the transistors are
better than the model on this draw. The third line comes from a run in which every unary cell switched
alone on and off on the same draw. Put into the model as each cell's rise-fall difference, its lone
charges bring the model within 0.22 dB. So the model's mechanism holds, and what falls short is the cheap
estimate of each cell's charge from its SP/SN crossings. With the new latch the crossings' asymmetry has
shrunk to about 8 ps rms, and what is left of each cell's charge no longer follows them (correlation 0.45
in the skew edges and 0.63 in the lone edges on this draw, against 0.85 to 0.93 with the first latch).
The rest follows the switch pair's own threshold mismatch, which shares the current during the
make-before-break overlap unevenly at both edges and so leaves charge behind in every pair
(drv-keeper-switching-offset failure note). The lone runs would cost about 150 CPU-s more a model run,
which the CI budget does not hold, so they are not in the bench, and the miss stands on the pending list
with these three attempts (a charge shared by the 15 cells, each cell's own crossings, each cell's lone
charge).

## The model against the transistors

`make model_tone` runs the model bench at tt without mismatch in both ranges and compares the model's
sfdr_tone_db with the transistor-level tone of `make tone` on the same codes (extracted core, benches of
commit ab5b200). Run on commit 1082fc1:

| Range | Model | Transistors | Difference |
|---|---|---|---|
| 1 mA | 59.26 dBc | 59.53 dBc | −0.27 dB |
| 4 mA | 60.06 dBc | 59.82 dBc | +0.24 dB |

Both agree within the 3 dB that the model must hold. With each cell's own delays (commit aeda45e, the
model bench at tt without mismatch, `signoff sim benches/model/gyra_model.toml model --corner tt --at
rng=0,1 --samples 0`) the model reads 59.27 and 60.06 dBc on the same record, because without mismatch
the drivers cross alike. The model's tests are in tests/test_model.py. One of
them stays as a listed miss. For the full 8-bit tone the model's third harmonic of the switch charge
reads −49.3 dBc against −52.1 dBc from the paper's relation, because the relation counts cells that each
switch once per code step, and in 4-4 segmentation the binary cells toggle at every carry. The unary
cells alone read −52.4 dBc against −52.6 dBc.

## Run time

A model run itself takes about 5 CPU-s (three simulations and the figures). The model bench around it
took 74 CPU-s of ngspice on average in the CI run of commit 9bec080, most of it in the whole-netlist
transient, whose time points the switching charge needs (doc/failures/model-bench-cpu.md). Its 34 runs
in CI and the two of its planted fault take about 48 CPU-minutes.
