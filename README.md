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

The transistor and decoder figures below are from the sign-off run of `taskset -c 0,1 bash .ci/run` in a
clean clone of commit 32ebfc9 (2026-12-20, 2 cores), with gyra_core extracted from its drawing
(capacitance only) and the bias and drivers as schematics. The tone figures are from `make tone` on the
benches of commit ab5b200, with the same extracted core. The model rows come from `make model_rows` on
commit 1082fc1, which runs the model bench outside CI (model note). The datasheet (doc/datasheet.md)
gives every row with its minimum, typical and maximum, and the design note every row at every corner.

| Row (limit) | tt, 4 mA | tt, 1 mA | worst other corner | Source |
|---|---|---|---|---|
| function, worst level error against the endpoint line (at most 1 LSB) | 0.044 LSB | 0.095 LSB | 0.094 LSB (ff_split, 1 mA) | extracted |
| full_scale, the same against the ideal line of the range (at most 1 LSB, own row) | 0.033 LSB | 0.437 LSB | 0.558 LSB (ff_split, 1 mA) | extracted |
| ramp_steps, worst ramp step against the mean step (at most 0.1 LSB, own row) | 0.041 LSB | 0.086 LSB | 0.088 LSB (ff_split, 1 mA) | extracted |
| inl, nominal (at most 0.8 LSB) | 0.0001 LSB | 0.0001 LSB | 0.0004 LSB (ss_hot, 4 mA) | extracted |
| inl_mismatch, worst of 20 fixed-seed samples (at most 0.8 LSB, stretch 0.5) | 0.116 LSB | 0.217 LSB | | extracted |
| settle, full-scale step to 0.5 LSB from CLK falling (at most 4 ns) | 1.17 ns | | 1.40 ns (ss_cold) | extracted |
| psrr_vdda, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −72.7 dB | | −72.4 dB (ff_split) | extracted |
| psrr_vddd, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −73.2 dB | | −68.9 dB (ss_hot) | extracted |
| zout, unary cell at 100 MHz (at least 20 kohm) | 54.3 kohm | | 51.6 kohm (ss_hot) | extracted |
| power_4ma and power_1ma, both supplies and IREF (at most 20 and 9 mW) | 9.51 mW | 3.51 mW | | extracted |
| tone near 96 MHz, first Nyquist zone (budget 54 dBc; ideal limit of the record 60.08 dBc) | 59.82 dBc | 59.53 dBc | | extracted |
| sfdr from the model, worst of 4 samples (at least 50 dBc, stretch 54) | 60.39 dBc | 56.27 dBc | 50.90 dBc (ss_cold, 1 mA) | model, outside CI |
| model_error, worst of 4 samples (at most 0.2 LSB) | 0.0102 LSB | 0.0018 LSB | 0.0249 LSB (ff_split, 4 mA) | model, outside CI |
| model against the transistor-level tone at tt (within 3 dB) | +0.24 dB | −0.27 dB | | model and extracted |
| logic_fails and reset_unknowns (none) | 0 and 0 | | | RTL in Icarus |
| route_violations (none), slack_slow and slack_fast (at least 0) | 0 | | 0.120 ns (slow), 0.079 ns (fast) | routed netlist |

signoff marks every transistor row "met on the schematic", because the bias and the drivers have no
layout. The decoder's 19 outputs leave their flops directly and reach the drivers 1.12 to 1.36 ns after
CLK rising at the slow corner (a spread of 24 ps) and 0.38 to 0.46 ns at the fast corner (8 ps), each
loaded with 2.6 fF, the DIN input of one driver. The
settle bench prints VBN's peak move in a full-scale step beside its figure: 0.30 mV at tt and 0.40 mV at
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

`signoff run --release` was tried on both configurations, and neither may be released yet.
signoff/gyra_core.toml ended SIGNOFF FAIL, held back by zout_core: the row is met at every corner on
the extracted core, but its bench also holds the bias and the drivers, which are not drawn, so signoff
counts it as met on the schematic only. signoff/gyra.toml, run on eight cores on the code of commit
32ebfc9 (26.5 minutes), ended SIGNOFF FAIL, held back by sfdr and model_error, whose model bench runs
outside CI and is therefore not in that configuration. Its other 18 rows and both faults passed. The
project's own open rows (core_cs_capacitance, vbn_kick, drv_x_rise and fault_model) would hold a release
back as well. The model's fault itself is caught: `make model_fault` passed (the patched copy read
21.98 to 36.97 dBc in all 32 runs), outside CI.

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

`taskset -c 0,1 bash .ci/run` in a fresh clone of commit 32ebfc9 (the CI run of that commit), with an empty
HOME and nothing beside the clone, took 1:19:27 (79.5 minutes) of wall time and 153 CPU-minutes (8940 s
user, 251 s system), and ended SIGNOFF OPEN on both configurations with exit 0. `make test` alone took
4767 s. The fault check of `make model_fault` ran on four to six other cores for its first 45 minutes,
and a `signoff run --release` for five minutes after that. All 286 transistor-level values equal those of the run of commit f72069d before
it (80.5 minutes, 159 CPU-minutes). The CPU note (doc/cpu.md) records every bench setting that we
compared.

| Item (2-core CI run of 32ebfc9, wall time of each run on its own core) | Runs | Per run | Total |
|---|---|---|---|
| levels (4 corners × 2 ranges) | 8 | 9.8 min | 79 min |
| inl (8 nominal, 40 samples) | 48 | 26 s | 21 min |
| psrr (20 samples × 4 corners) | 80 | 14 s | 19 min |
| settle (4 corners) | 4 | 4.8 min | 19 min |
| power (2 ranges) | 2 | 2.0 min | 4.1 min |
| zout (4 in gyra.toml, 4 in gyra_core.toml) | 8 | 11 s | 1.4 min |
| flow (the decoder through the stock flow, and OpenSTA at two corners) | 1 | 2.2 min | 2.2 min |
| logic and reset (Icarus) | 2 | 32 s and 0.3 s | 0.5 min |
| faults of gyra.toml (zout, and the logic fault's flow run) | 2 | | 2.4 min |
| gyra_core.toml (DRC, LVS, extraction and two layout faults), builds with the model's compile, script tests | | | about 5 min |
| whole run, CPU time | | | 153 CPU-min |

The model bench does not run in CI. `make model_rows` ran its 32 runs of commit 1082fc1 in 9.6 minutes
on six cores and 49 CPU-minutes (92 CPU-s a run), and its planted fault would add as many again, which
together would take a 2-core CI run to about 130 minutes.

The sign-off run of commit 5dd5108 took 267 CPU-minutes. The levels runs came down from about 20.5 to
11.3 minutes each with the digital decoder clock, a breakpoint on every decoder event, trtol at 7 and a
single alignment run, and the INL sweeps took a third less analysis time with the drivers left out of
the DC sweep. The settle runs now take a 20 ps step, which costs about what the digital clock saved
there. A PSRR run spends about 8 s reading and expanding the kit's models and the netlist.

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
