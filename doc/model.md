# GYRA real-number model

model/gyra_model.sv is a real-number SystemVerilog model of GYRA that runs at a fixed time step. We use
it for what a transistor run cannot do in CI: the SFDR of a long coherent tone at every corner and
mismatch sample, and the decoder's self-checking bench. The model knows nothing of its own. Every number
in it comes from the model bench, which simulates the netlist of the same corner, sample and range.

## Equations

Each of the 19 cells k carries a current I_k, a delay D_k from CLK falling, a conductance and a
capacitance (G_on, C_on) towards the output it is steered to and (G_off, C_off) towards the other one,
a switch-node charge constant C_sw,k, and its recorded rising and falling transients. The decoder's
outputs pass the driver latches while CLK is low, and a cell switches D_k after the edge that passes its
new state. Each output x (IOUTP or IOUTN) is then a single node:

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
cell's output current on each side minus the ideal step at D_k, so it carries feedthrough and glitch,
and it is replayed from the latch edge at every switch.

## Parameters

The model bench (model/model_bench.tcl, deck model/model_bench.sp) runs one ngspice session through
the header and netlist that signoff gives it, so the model and the transistor levels share one mismatch
draw. It writes model.par and levels.dat and then runs model/model_run.tcl.

| Parameter | Block run |
|---|---|
| I_k | DC sweep of the whole netlist that steers each cell alone to IOUTP (19 points) |
| levels | the same sweep on the 32 codes round(255 k/31) |
| G, C and C_sw | AC at 95 MHz into IOUTP through a 0 V source at code 0 and with one unary cell, the 8-LSB cell or the 4-LSB cell alone |
| D_k and transients | a transient of eight conversion edges through the real drivers |

The transient moves one unary cell (t7), the 8-LSB cell and the 4-LSB cell on and off by themselves,
and then flips every unary cell and back, which gives each unary driver's own SP/SN crossing. Every
unary cell gets t7's transient, shifted by its driver's mean offset. The rising and falling copies are
split by the one offset that gives the fifteen copies the on/off charge that the flipping edges
measured, because the copies' charge decides the DC bin of the tone (doc/failures/model-unary-wave-copies.md).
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
the record of `make tone`. Both use scripts/sfdr.py, which counts DC as a spur.

## Rows

`make model_rows` on commit 1082fc1 ran the model bench at every corner in both ranges with the four
fixed-seed samples of the rows (32 runs, 92 CPU-s each on average). Each cell gives the worst and the best
sample, 4 mA first.

| Figure (limit) | tt | ss_cold | ss_hot | ff_split |
|---|---|---|---|---|
| sfdr, 4 mA (at least 50 dBc, stretch 54) | 60.39 to 62.40 | 53.66 to 62.40 | 57.43 to 62.33 | 61.10 to 62.41 |
| sfdr, 1 mA | 56.27 to 62.47 | 50.90 to 62.47 | 54.77 to 62.46 | 59.96 to 62.48 |
| model_error, 4 mA (at most 0.2 LSB) | 0.0102 to 0.0036 | 0.0035 to 0.0006 | 0.0077 to 0.0054 | 0.0249 to 0.0143 |
| model_error, 1 mA | 0.0018 to 0.0010 | 0.0018 to 0.0010 | 0.0017 to 0.0011 | 0.0027 to 0.0012 |

Both rows are met everywhere, and the stretch row misses twice (ss_cold, sample 1, in both ranges).
Sample 1 is the weakest at every corner, and its largest spur is the DC bin. No transistor-level tone
has been run with that sample, so we do not know yet whether the transistors share the offset or whether
it comes from the split of the unary transients described under Parameters. The rows run outside CI, so they stand
on the pending list with these figures.

## The model against the transistors

`make model_tone` runs the model bench at tt without mismatch in both ranges and compares the model's
sfdr_tone_db with the transistor-level tone of `make tone` on the same codes (extracted core, benches of
commit ab5b200). Run on commit 1082fc1:

| Range | Model | Transistors | Difference |
|---|---|---|---|
| 1 mA | 59.26 dBc | 59.53 dBc | −0.27 dB |
| 4 mA | 60.06 dBc | 59.82 dBc | +0.24 dB |

Both agree within the 3 dB that the model must hold. The model's tests are in tests/test_model.py. One of
them stays as a listed miss. For the full 8-bit tone the model's third harmonic of the switch charge
reads −49.3 dBc against −52.1 dBc from the paper's relation, because the relation counts cells that each
switch once per code step, and in 4-4 segmentation the binary cells toggle at every carry. The unary
cells alone read −52.4 dBc against −52.6 dBc.

## Run time

A model run itself takes 4 to 8 CPU-s (three simulations and the figures). The model bench around it
takes 70 to 100 CPU-s, most of it in the whole-netlist transient, which is why its rows run outside CI
(doc/failures/model-bench-cpu.md).
