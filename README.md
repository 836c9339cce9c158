# GYRA

GYRA is an 8-bit, 200 MS/s current-steering transmit DAC in SKY130 for a wearable ultrasound patch.
It is 4-4 segmented, with 15 unary cells of 16 LSB and 4 binary cells of 8, 4, 2 and 1 LSB. Each cell
is an nfet_01v8 source array slice under an NMOS cascode and an NMOS switch pair, driven by a latch-based
switch driver on the digital supply. Full scale is 1 mA or 4 mA, selected by the RNG pin, and each output
returns through 50 ohm to the analog supply. A registered thermometer decoder in SystemVerilog turns
D[7:0] into the 19 switch controls.

```
 D[7:0] ──►┌───────────┐ T[14:0] ┌─────────────┐ SP[18:0] ┌──────────────────────────┐ IOUTP ─ 50 Ω ─ VDDA
 RST_N ───►│ gyra_dec  │ B[3:0]  │ gyra_drv x19│ SN[18:0] │ gyra_core                │         └ 2 pF
 CLK ──┬──►│ (RTL)     │────────►│ latch+driver│─────────►│ gyra_cell_u x15, _b x4   │ IOUTN ─ 50 Ω ─ VDDA
       │   └───────────┘  VDDD   └──────▲──────┘   VDDD   │ gyra_array of gyra_unit  │         └ 2 pF
       └────────────────────────────────┘                 └──────▲────────▲──────────┘
 IREF (100 µA) ──► gyra_bias (VDDA) ──────── VBC ────────────────┘        │ IREP into the replica (VBN)
 RNG ───────────►                  ───────────────────────────────────────┘
```

The decoder registers D at the rising edge of CLK, and the driver latches pass the new code at the
falling edge, so the outputs move at CLK falling. I(IOUTP) is code × I_LSB and I(IOUTN) is
(255 − code) × I_LSB. The differential output V(IOUTN) − V(IOUTP) rises by 1.569 mV per code in the
4 mA range and by 0.392 mV in the 1 mA range.

## Results

The figures below are from the sign-off run of `taskset -c 0,1 bash .ci/run` in a clean clone of commit
9bec080 (2026-12-21, 2 cores), with gyra_core extracted from its drawing (capacitance only), the bias
and the drivers as schematics, IREF from a 100 µA source with 10 Mohm across it, and the model's
parameters from the model bench on the same netlists. The tone figures are from `make tone` on the
benches of commit ab5b200 (the earlier latch). The datasheet (doc/datasheet.md) gives every row with its
minimum, typical and maximum, and the model note the SFDR yield over 160 draws and the transistor tone on
the worst of them.

| Row (limit) | tt, 4 mA | tt, 1 mA | worst other corner | Source |
|---|---|---|---|---|
| function, worst level error against the endpoint line (at most 1 LSB) | 0.053 LSB | 0.109 LSB | 0.094 LSB (ff_split, 1 mA) | extracted |
| full_scale, the same against the ideal line of the range (at most 1 LSB, own row) | 0.050 LSB | 0.454 LSB | 0.558 LSB (ff_split, 1 mA) | extracted |
| ramp_steps, worst ramp step against the mean step (at most 0.1 LSB, own row) | 0.040 LSB | 0.086 LSB | 0.088 LSB (ff_split, 1 mA) | extracted |
| inl, nominal (at most 0.8 LSB) | 0.00005 LSB | 0.00021 LSB | 0.00015 LSB (ff_split, 1 mA) | extracted |
| inl_mismatch, worst of 20 fixed-seed samples (at most 0.8 LSB, stretch 0.5) | 0.115 LSB | 0.217 LSB | | extracted |
| settle, full-scale step to 0.5 LSB from CLK falling (at most 4 ns) | 1.16 ns | | 1.36 ns (ss_cold) | extracted |
| psrr_vdda, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −72.7 dB | | −72.5 dB (ff_split) | extracted |
| psrr_vddd, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −72.5 dB | | −69.7 dB (ss_hot) | extracted |
| zout, unary cell at 100 MHz (at least 20 kohm) | 54.3 kohm | | 51.6 kohm (ss_hot) | extracted |
| power_4ma and power_1ma, both supplies and IREF (at most 20 and 9 mW) | 9.52 mW | 3.51 mW | | extracted |
| tone near 96 MHz, first Nyquist zone (budget 54 dBc; ideal limit of the record 60.08 dBc) | 59.82 dBc | 59.53 dBc | | extracted, earlier latch |
| sfdr from the model, worst of 4 samples (at least 50 dBc, stretch 54) | 62.29 dBc | 61.67 dBc | 60.76 dBc (ss_cold, 1 mA, sample 2) | model |
| model_error, worst of 4 samples (at most 0.2 LSB) | 0.0086 LSB | 0.0015 LSB | 0.0221 LSB (ff_split, 4 mA, sample 3) | model |
| sfdr_nominal, tt without mismatch (at least 50 dBc, own row) | 62.36 dBc | 62.39 dBc | | model |
| sfdr over 20 samples at every corner, `make sfdr_yield` (plan budget 54 dBc) | 62.28 dBc | 60.41 dBc | 55.51 dBc (ss_cold, 1 mA, sample 7) | model, commit 11b1b94 |
| worst draw on the transistors against the model, `make sfdr_draw` (within 3 dB) | | 59.37 against 55.35 dBc | −4.02 dB (ss_cold, 1 mA, sample 7) | extracted and model |
| logic_fails and reset_unknowns (none) | 0 and 0 | | | RTL in Icarus |
| route_violations (none), slack_slow and slack_fast (at least 0) | 0 | | 0.120 ns (slow), 0.079 ns (fast) | routed netlist |

signoff marks every transistor row "met on the schematic", because the bias and the drivers have no
layout. The decoder's 19 outputs leave their flops directly and reach the drivers 1.12 to 1.36 ns after
CLK rising at the slow corner (a spread of 24 ps) and 0.38 to 0.46 ns at the fast corner (8 ps), each
loaded with 2.6 fF, the DIN input of one driver. The
settle bench prints VBN's peak move in a full-scale step beside its figure: 0.30 mV at tt and 0.41 mV at
worst (ff_split), against the plan's 0.1 mV. The move is a spike of less than 0.5 ns, and at every
sampling instant of the run VBN is within 0.037 mV of its final value at every corner (design note). The
amplitude stands on the pending list. The switched impedance, 15/|Y(240) − Y(0)| at 100 MHz, is
1403 kohm at tt and 536 kohm at ff_split (plan budget 200 kohm). The decoder's DIN crossed mid-supply
within 11 ps of tdec at every corner (align_err_ps, at most 50). The drawn core's own figures (CS and
output capacitance, islands, VSSA drop, DRC, LVS and the zout_core row) are in the drawn-core note, and
the tone and the glitch runs that found its cause in the tone note.

![Code ramp and 16-code pattern at tt, 4 mA](doc/ramp.png)

The plot is the levels bench at tt in the 4 mA range with gyra_core extracted, run with
`signoff sim signoff/gyra.toml levels --corner tt --at rng=1` on the benches of commit ab5b200 and drawn
by scripts/plots/ramp.gp, which `make ramp` runs.

The limits come from the specification. The project's own rows full_scale_typical and full_scale hold
every level to the fixed ideal line of its range, because the locked rows judge levels against the
endpoint line, which would hide a wrong or dead range. ramp_steps holds every step of the ramp, so that
a level that wanders fails even where the endpoint rows pass. Open items, with their measured values and
reasons, are listed in signoff/pending.

### Release

`signoff run --release` was last tried on the code of commit 32ebfc9, and neither configuration could be
released then: signoff/gyra_core.toml was held back by zout_core, which is met at every corner on the
extracted core but counted as met on the schematic because its bench holds the undrawn bias and drivers,
and signoff/gyra.toml by sfdr and model_error, whose bench ran outside CI. It was not rerun for this
change. The model's rows are now in signoff/gyra.toml, and what would hold a release back is zout_core
and the open rows of signoff/pending: the drawn macro, which is not built, and the plan's budgets
core_cs_capacitance, vbn_kick, drv_x_rise, switching_offset and sfdr_draw.

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make ramp` | builds everything and runs the whole DAC at tt in the 4 mA range through a code ramp and a 16-code pattern at 200 MS/s, then plots it to doc/ramp.png (about 13 minutes of CPU time) |
| `bash .ci/run` | installs what the build and tests use, then runs `make test` |

`make test` builds the netlists, the d_cosim library, the decoder's gate netlist and the drawn core, runs the tests of
the project's own measurement scripts, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make tone` runs the transistor-level tone of the tone note in both ranges at tt (about 58 minutes a
range on the extracted core). `make crossed` runs the block benches at the crossed corners of the design
note, outside CI. `make plots` remakes the plot of the cell impedance and the model's tone spectrum, and `make layout_png`
the picture of the drawn core (with a python that has the klayout module, $PYTHON_EXE here).

The model bench runs in CI with the rest of signoff/gyra.toml (model note). Two targets look further
than its four samples. `make sfdr_yield` runs it over 20 fixed-seed samples at every corner in both
ranges (160 runs, about 200 CPU-minutes, `JOBS=N` runs N at once) and prints the distribution of sfdr_db
and of the tone's offset. `make sfdr_draw` then runs a transistor-level tone on the worst of those draws
through that run's own deck, so that the devices and the draw are the same, and compares the model with
it (about 40 CPU-minutes). `make model_tone` compares the model at tt with the transistor-level tone of
`make tone`.

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list. While designing, one bench runs at one corner with
`signoff sim signoff/gyra.toml BENCH --corner tt`.

The build also needs ngspice 45 (with vlnggen), xschem, Magic, Yosys with read_slang, Verilator, Icarus
Verilog, OpenROAD with its flow scripts in $FLOW_HOME, tclsh and the sky130A kit under $PDK_ROOT, which
the machine's image provides, and Python 3 with numpy for the spectra. `.ci/run` installs make, Tcl,
patch, rsync, numpy and Icarus from Debian where they are missing, and stops with a message if one of
the other EDA tools is absent.
Plots need gnuplot (Debian's gnuplot-nox).

`taskset -c 0,1 bash .ci/run` in a fresh clone of commit 9ee6832 (the CI run of that commit), with an empty
HOME and nothing beside the clone, took 1:42:40 (102.7 minutes) of wall time and 201 CPU-minutes (11655 s
user, 408 s system), and ended SIGNOFF PASS on signoff/gyra.toml and SIGNOFF OPEN on signoff/gyra_core.toml
with exit 0. Its spec table gives the same figures as the run of 9bec080 that the Results give; the
commits between the two change documents only. That is over the 100 minutes that a 2-core run may take, and over
the 90 minutes that the model's rows were to fit in, so it stands on the pending list (ci_two_cores). Beside it
the machine ran only a few seconds of `duplicates` at its start and short reads of its log. The run of 9bec080 took 104.8 minutes and
206 CPU-minutes, with one other simulation beside it for nine minutes.
The CPU note (doc/cpu.md) records every bench setting that we compared.

| Item (2-core CI run of 9ee6832, wall time of each run on its own core, read from the file times in each run folder) | Runs | Per run | Total |
|---|---|---|---|
| levels (4 corners × 2 ranges) | 8 | 11.0 min | 87 min |
| model (4 samples × 4 corners × 2 ranges, and sfdr_nominal at tt in both ranges) | 34 | 83 s | 48 min |
| inl (8 nominal, 40 samples) | 48 | 21 s | 19 min |
| psrr (20 samples × 4 corners) | 80 | 15 s | 20 min |
| settle (4 corners) | 4 | 2.1 min | 8.5 min |
| power (2 ranges) | 2 | 2.1 min | 4.1 min |
| zout (4 corners in gyra.toml) | 4 | 17 s | 1.1 min |
| flow (the decoder through the stock flow, and OpenSTA at two corners) | 1 | 2.4 min | 2.4 min |
| logic and reset (Icarus) | 2 | 32 s and under 1 s | 0.5 min |
| faults of gyra.toml (187 s) and the whole of gyra_core.toml (DRC, extraction, LVS, zout_core and two layout faults, about 2.5 min), builds and script tests | | | about 10 min |
| whole run, CPU time | | | 201 CPU-min |

Against the run of commit 32ebfc9 (79.5 minutes, 153 CPU-minutes), the model bench adds its 34 runs and
the fault's two, the settle runs take about half as long with the time-step grid on their tails, and the
levels runs took 10.8 minutes each in the run of 9bec080 and 11.0 in that of 9ee6832 against 9.8. The
model bench itself was cut from about 92 to about 86 CPU-s a run (83 s in the run of 9ee6832) by two starting guesses in place of 29 and a runner that writes less, and every setting that cut the
transient's time points moved the tone by 0.2 to 1.6 dB (CPU note).

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: gyra_unit, gyra_slice, gyra_cell_r, gyra_bias, gyra_drv |
| spice/ | levels above: gyra_array (generated by scripts/gen_array.tcl), gyra_cells (sixteen slices per cell), gyra_core, gyra |
| layout/ | gyra_core.tcl, the Magic script that paints the core (`make layout`) |
| rtl/ | gyra_dec and its d_cosim wrapper |
| model/ | the real-number model gyra_model with its parameter package and testbench, the model bench and its deck, the runner, the figure script, and the yield and worst-draw scripts |
| flow/ | the decoder's stock OpenROAD flow for sky130hd (design config, SDC, run and report scripts) |
| tb/ | the decoder's self-checking bench around the model and its reset test in Icarus |
| benches/ | ngspice decks of the sign-off rows and of the block benches |
| scripts/ | the array's placement map, synthesis, the measurement scripts, code patterns, plots, the datasheet table and the VSSA drop check |
| signoff/ | the locked limits, the configurations of the whole DAC and of the drawn core, and the pending list |
| tests/ | tests of the measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, design note, drawn-core note, model note, tone note, CPU note, design review findings, failure notes and plots |
