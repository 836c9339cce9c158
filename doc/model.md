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

`make model_rows` ran the model bench at every corner in both ranges with the four fixed-seed samples of
the rows (32 runs, 92 CPU-s each on average on commit 1082fc1). The table is the same 32 runs on commit
aeda45e, with each unary cell's own rise and fall delays (`signoff sim benches/model/gyra_model.toml model
--corner tt,ss_cold,ss_hot,ff_split --at rng=0,1`). Each cell gives the worst and the best sample, 4 mA
first.

| Figure (limit) | tt | ss_cold | ss_hot | ff_split |
|---|---|---|---|---|
| sfdr, 4 mA (at least 50 dBc, stretch 54) | 58.56 to 62.39 | 52.12 to 62.32 | 56.32 to 62.36 | 62.26 to 62.41 |
| sfdr, 1 mA | 56.06 to 62.46 | 51.28 to 60.97 | 55.99 to 62.43 | 61.85 to 62.48 |
| model_error, 4 mA (at most 0.2 LSB) | 0.0102 to 0.0036 | 0.0035 to 0.0006 | 0.0077 to 0.0054 | 0.0249 to 0.0143 |
| model_error, 1 mA | 0.0018 to 0.0010 | 0.0018 to 0.0010 | 0.0017 to 0.0011 | 0.0027 to 0.0012 |

Both rows are met everywhere, and the stretch row misses twice (ss_cold, sample 1, in both ranges).
Sample 1 is the weakest at every corner, and its largest spur is the DC bin (offset_lsb −0.047 to
−0.165). The rows run outside CI, so they stand on the pending list with these figures. The model's
planted fault (the SN pull-up at L = 1.5 um) still reads 25.21 dBc at tt in the 4 mA range.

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

A model run itself takes 4 to 8 CPU-s (three simulations and the figures). The model bench around it
takes 70 to 100 CPU-s, most of it in the whole-netlist transient, which is why its rows run outside CI
(doc/failures/model-bench-cpu.md).
