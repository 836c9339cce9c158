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

Every figure below comes from the schematic (xschem leaves and hand-written SPICE above them, with
junction areas and estimated wire loads), at the typical corner, from the run named beside it, made
before the core was drawn. The benches now simulate the core as extracted from its drawing, and no
whole-DAC run on it is recorded yet; the note on the drawn core (doc/layout.md) gives its own figures.
The real-number model is not built yet. Every sign-off run covers the other corners too, and their
figures follow the table.

| Row (limit) | 4 mA range | 1 mA range | Run, source |
|---|---|---|---|
| function_typical: worst level error against the endpoint line, ramp and 16-code pattern at 200 MS/s (at most 1 LSB) | 0.152 LSB | 0.170 LSB | levels bench, tt, schematic |
| full_scale_typical: the same against the ideal line of the range (at most 1 LSB, own row) | 0.147 LSB | 0.234 LSB | levels bench, tt, schematic |
| inl, nominal (at most 0.8 LSB) | 0.0002 LSB | 0.0004 LSB | inl bench, tt, schematic |
| inl_mismatch, worst of 20 fixed-seed samples (at most 0.8 LSB) | 0.12 LSB | 0.22 LSB | inl bench, tt, schematic |
| settle, full-scale step to 0.5 LSB from CLK falling (at most 4 ns) | 0.98 ns | | settle bench, tt, schematic |
| psrr_vdda, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −86.6 dB | | psrr bench, tt, schematic |
| psrr_vddd, worst of 20 samples, DC to 100 MHz (at most −40 dB) | −62.3 dB | | psrr bench, tt, schematic |
| zout, unary cell at 100 MHz (at least 20 kohm) | 49.5 kohm | | zout bench, tt, schematic |
| switched impedance at 100 MHz, 15/\|Y(240) − Y(0)\| (no row, 200 kohm budget) | 402 kohm | | zout bench, tt, schematic |
| power_4ma and power_1ma, both supplies and IREF (at most 20 and 9 mW) | 9.20 mW | 3.24 mW | power bench, tt, schematic |
| sfdr, model_error | not built | not built | the model comes later |

All figures are from the sign-off run `signoff run signoff/gyra.toml` at commit 0cd4b92, in a clean
clone (2026-12-19). The same run met every row above at ss_cold, ss_hot and ff_split too, with the
function row at 0.91 LSB at worst (ss_hot, 1 mA), settling at 1.21 ns at worst (ss_cold), zout at
46.8 kohm at worst (ss_hot) and supply gain at −60.4 dB at worst (VDDD, ff_split). The own row
full_scale misses at ss_hot (1.03 and 1.22 LSB) and stands on the pending list.

![Code ramp and 16-code pattern at tt, 4 mA](doc/ramp.png)

The plot is the levels bench at tt in the 4 mA range from that run (schematic), drawn by
scripts/plots/ramp.gp, which `make ramp` runs.

The limits come from the specification. The project's own rows full_scale_typical and full_scale hold
every level to the fixed ideal line of its range, because the locked rows judge levels against the
endpoint line, which would hide a wrong or dead range. Open items, with their measured values and
reasons, are listed in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make ramp` | builds everything and runs the whole DAC at tt in the 4 mA range through a code ramp and a 16-code pattern at 200 MS/s, then plots it to doc/ramp.png (about 20 minutes of CPU time) |
| `bash .ci/run` | installs what the build and tests use, then runs `make test` |

`make test` builds the netlists, the d_cosim library, the decoder's gate netlist and the drawn core, runs the tests of
the project's own measurement scripts, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. `make plots` remakes the design-note plot of the cell impedance, and `make layout_png`
the picture of the drawn core (with a python that has the klayout module, $PYTHON_EXE here).

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list. While designing, one bench runs at one corner with
`signoff sim signoff/gyra.toml BENCH --corner tt`.

The build also needs ngspice 45 (with vlnggen), xschem, Magic, Yosys with read_slang, Verilator, tclsh and the
sky130A kit under $PDK_ROOT, which the machine's image provides, and Python 3 with numpy for the SFDR
script. `.ci/run` installs make, Tcl, patch, rsync and numpy from Debian where they are missing, and
stops with a message if one of the EDA tools is absent.
Plots need gnuplot (Debian's gnuplot-nox).

`bash .ci/run` in a clean clone of commit 154ac03, with an empty HOME, took 2332 s (39 minutes) of wall
time on 8 cores and ended SIGNOFF OPEN. The sign-off run of commit 0cd4b92 before it took 38 minutes
(276 CPU-minutes). In that run, with every core busy, a levels run took 25 minutes against a budget of 5,
an INL sweep 1.2 minutes against 1, a power run 4.3 minutes, a settle run 2.1 minutes and a zout run
8 seconds.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: gyra_unit, gyra_cell_u, gyra_cell_r, gyra_cell_b8 to b1, gyra_bias, gyra_drv |
| spice/ | levels above: gyra_array (generated by scripts/gen_array.tcl), gyra_core, gyra |
| layout/ | gyra_core.tcl, the Magic script that paints the core (`make layout`) |
| rtl/ | gyra_dec and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off rows and of the block benches |
| scripts/ | the array's placement map, synthesis, the measurement scripts, code patterns, plots and the VSSA drop check |
| signoff/ | the locked limits, the configurations of the whole DAC and of the drawn core, and the pending list |
| tests/ | tests of the measurement scripts, their cases, and the planted faults |
| doc/ | design note, design review findings, failure notes and plots |
