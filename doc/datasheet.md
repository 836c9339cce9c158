# GYRA datasheet

GYRA is an 8-bit, 200 MS/s current-steering transmit DAC in SKY130 for a wearable ultrasound patch. It
steers 255 equal unit currents between two outputs that return through 50 ohm to the analog supply, in
15 unary cells of 16 units and binary cells of 8, 4, 2 and 1 units. Full scale is 4 mA with RNG high and
1 mA with RNG low. A registered decoder turns D[7:0] into 15 thermometer and 4 binary controls, and a
latch-based driver per cell moves every switch pair at the falling edge of CLK. There is no trim, so
every figure here is untrimmed.

```
 D[7:0] ──►┌───────────┐ T[14:0] ┌─────────────┐ SP[18:0] ┌──────────────────────────┐ IOUTP ─ 50 Ω ─ VDDA
 RST_N ───►│ gyra_dec  │ B[3:0]  │ gyra_drv x19│ SN[18:0] │ gyra_core                │         └ 2 pF
 CLK ──┬──►│ (RTL)     │────────►│ latch+driver│─────────►│ 15 unary, 4 binary cells │ IOUTN ─ 50 Ω ─ VDDA
       │   └───────────┘  VDDD   └──────▲──────┘   VDDD   │ unit array and replica   │         └ 2 pF
       └────────────────────────────────┘                 └──────▲────────▲──────────┘
 IREF (100 µA) ──► gyra_bias (VDDA) ──────── VBC ────────────────┘        │ IREP into the replica (VBN)
 RNG ───────────►                  ───────────────────────────────────────┘
```

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| D[7:0] | input | VDDD | straight-binary code, sampled at CLK rising |
| CLK | input | VDDD | sample clock, 200 MHz; the outputs move at CLK falling |
| RST_N | input | VDDD | active-low reset of the decoder; the outputs go to code 0 |
| RNG | input | VDDD | full scale, 4 mA when high and 1 mA when low |
| IREF | input | VDDA | 100 µA reference current, sunk from a source on VDDA |
| IOUTP | output | VDDA | current output, code × I_LSB |
| IOUTN | output | VDDA | current output, (255 − code) × I_LSB |
| VDDA, VSSA | supply | | analog supply and ground of the bias and the core |
| VDDD, VSSD | supply | | digital supply and ground of the decoder and the drivers |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.80 | 1.98 | V |
| VDDD, independent of VDDA | 1.62 | 1.80 | 1.98 | V |
| Temperature | −10 | 27 | 70 | °C |
| Sample rate | | 200 | 200 | MS/s |
| IREF | | 100 | | µA |
| Load on each output, to VDDA | | 50 | | ohm |
| Capacitance on each output, pad and bench | | 2 | | pF |

Every figure was simulated with this load, which holds each output within 0.2 V of VDDA at 4 mA and
within 50 mV at 1 mA, and with IREF sunk from a 100 µA source with 10 Mohm across it, which adds about
0.08 % to the reference (design note, Bias); the full-scale figures below hold with that source. A
larger output swing was not simulated. The decoder's outputs must reach the drivers between 0.2 and
1.5 ns after CLK rising, which its routed netlist holds with a 5 % derate (below).

## Transfer function and timing

I(IOUTP) is code × I_LSB and I(IOUTN) is (255 − code) × I_LSB, with I_LSB = I_FS / 255. The differential
output V(IOUTN) − V(IOUTP) therefore rises with the code, by 1.569 mV per code at 4 mA and by 0.392 mV per
code at 1 mA, from −200 mV to +200 mV at 4 mA. A code sampled at CLK rising appears at the outputs from
the next CLK falling edge, half a period later, and settles to 0.5 LSB within the time given below.
While RST_N is low the outputs hold code 0 from the next falling edge of CLK.

## Characteristics

The table gives every row of the specification and the project's own rows, each over the four
sign-off corners of the table below and, where a row has them, the fixed-seed mismatch samples. Typ is
the value at tt (the median of the samples where the row has samples), and Min and Max are taken over
every corner and sample. Rows with a range are given once for each range, and settle, psrr and zout are
specified in the 4 mA range only.

| Corner | Process | VDDA | VDDD | Temperature | Decoder delay tdec |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 1.80 V | 27 °C | 0.7 ns |
| ss_cold | slow, R and C high | 1.62 V | 1.62 V | −10 °C | 1.5 ns |
| ss_hot | slow, R and C high | 1.62 V | 1.62 V | 70 °C | 1.5 ns |
| ff_split | fast, R and C low | 1.62 V | 1.98 V | 70 °C | 0.2 ns |

The From column says what each figure was simulated on. "Extracted core" means gyra_core extracted
from its drawing (capacitance only) with the bias and the drivers as xschem schematics, because only
the core is drawn. "Model" means the real-number model with its parameters from block runs of the same
netlist at the same corner and sample. The decoder's rows come from its RTL in Icarus and from its
routed netlist at the slow and fast Liberty corners.

Every figure comes from the sign-off run of `taskset -c 0,1 bash .ci/run` in a clean clone of commit
9bec080 (values.csv of signoff/gyra.toml and signoff/gyra_core.toml), the model rows included.
scripts/datasheet_table.tcl made the table from those values.csv files.

| Row | Range | Min | Typ | Max | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| function_typical | 1 mA | 0.109 | 0.109 | 0.109 | ≤ 1.0 | LSB | extracted core |
| function_typical | 4 mA | 0.0531 | 0.0531 | 0.0531 | ≤ 1.0 | LSB | extracted core |
| function | 1 mA | 0.0801 | 0.109 | 0.109 | ≤ 1.0 | LSB | extracted core |
| function | 4 mA | 0.0366 | 0.0531 | 0.0531 | ≤ 1.0 | LSB | extracted core |
| inl | 1 mA | 0.0001 | 0.00021 | 0.00021 | ≤ 0.8 | LSB | extracted core |
| inl | 4 mA | 5e-05 | 5e-05 | 0.00013 | ≤ 0.8 | LSB | extracted core |
| inl_mismatch | 1 mA | 0.06476 | 0.133 | 0.217 | ≤ 0.8 | LSB | extracted core |
| inl_mismatch | 4 mA | 0.03496 | 0.07102 | 0.1153 | ≤ 0.8 | LSB | extracted core |
| settle | 4 mA | 1.066 | 1.161 | 1.364 | ≤ 4.0 | ns | extracted core |
| psrr_vdda | 4 mA | -73.58 | -72.84 | -72.51 | ≤ -40 | dB | extracted core |
| psrr_vddd | 4 mA | -77.29 | -74.02 | -69.72 | ≤ -40 | dB | extracted core |
| zout | 4 mA | 51.64 | 54.31 | 54.31 | ≥ 20 | kohm | extracted core |
| sfdr | 1 mA | 60.76 | 62.34 | 62.6 | ≥ 50 | dBc | model |
| sfdr | 4 mA | 62.29 | 62.37 | 62.46 | ≥ 50 | dBc | model |
| model_error | 1 mA | 0.001 | 0.0013 | 0.0018 | ≤ 0.2 | LSB | model |
| model_error | 4 mA | 0.0016 | 0.0059 | 0.0221 | ≤ 0.2 | LSB | model |
| power_4ma | 4 mA | 9.518 | 9.518 | 9.518 | ≤ 20 | mW | extracted core |
| power_1ma | 1 mA | 3.51 | 3.51 | 3.51 | ≤ 9 | mW | extracted core |
| inl_stretch | 1 mA | 0.06476 | 0.133 | 0.217 | ≤ 0.5 (stretch) | LSB | extracted core |
| inl_stretch | 4 mA | 0.03496 | 0.07102 | 0.1153 | ≤ 0.5 (stretch) | LSB | extracted core |
| sfdr_stretch | 1 mA | 60.76 | 62.34 | 62.6 | ≥ 54 (stretch) | dBc | model |
| sfdr_stretch | 4 mA | 62.29 | 62.37 | 62.46 | ≥ 54 (stretch) | dBc | model |
| logic_fails |  | 0 | 0 | 0 | ≤ 0 | count | RTL |
| reset_unknowns |  | 0 | 0 | 0 | ≤ 0 | count | RTL |
| route_violations |  | 0 | 0 | 0 | ≤ 0 | count | routed netlist |
| slack_slow |  | 0.1201 | 0.1201 | 0.1201 | ≥ 0 | ns | routed netlist |
| slack_fast |  | 0.0785 | 0.0785 | 0.0785 | ≥ 0 | ns | routed netlist |
| full_scale_typical | 1 mA | 0.4543 | 0.4543 | 0.4543 | ≤ 1.0 | LSB | extracted core |
| full_scale_typical | 4 mA | 0.0499 | 0.0499 | 0.0499 | ≤ 1.0 | LSB | extracted core |
| full_scale | 1 mA | 0.1166 | 0.4543 | 0.558 | ≤ 1.0 | LSB | extracted core |
| full_scale | 4 mA | 0.0499 | 0.0499 | 0.4627 | ≤ 1.0 | LSB | extracted core |
| ramp_steps | 1 mA | 0.072 | 0.0857 | 0.0879 | ≤ 0.1 | LSB | extracted core |
| ramp_steps | 4 mA | 0.034 | 0.0398 | 0.0431 | ≤ 0.1 | LSB | extracted core |
| sfdr_nominal | 1 mA | 62.39 | 62.39 | 62.39 | ≥ 50 | dBc | model |
| sfdr_nominal | 4 mA | 62.36 | 62.36 | 62.36 | ≥ 50 | dBc | model |
| zout_core | 4 mA | 51.64 | 54.31 | 54.31 | ≥ 20 | kohm | extracted core |

| Row | What it measures |
|---|---|
| function, function_typical | worst settled level of a code ramp and a 16-code pattern at 200 MS/s against the endpoint line |
| full_scale, full_scale_typical | the same against the ideal line of the range (1.569 or 0.392 mV per LSB about code 127.5) |
| ramp_steps | worst step of the ramp against its mean step |
| inl, inl_mismatch, inl_stretch | endpoint INL of a 256-code DC sweep, nominal at every corner and over 20 fixed-seed samples at tt |
| settle | full-scale step to 0.5 LSB, from CLK falling |
| psrr_vdda, psrr_vddd | gain from each supply to the differential output, DC to 100 MHz, code 128, worst of 20 samples |
| zout, zout_core | impedance of a unary cell that is on, at 100 MHz and code 240 |
| sfdr, sfdr_stretch | SFDR of a coherent full-scale tone at 95.1 MHz over the first Nyquist zone, worst of 4 samples |
| model_error | worst settled-level difference between the model and the transistors on 32 codes of one draw |
| power_4ma, power_1ma | power from both supplies and IREF, codes 0 and 255 alternating at 200 MS/s |
| logic_fails, reset_unknowns | wrong levels of the decoder around the model, and unknown decoder outputs after reset |
| route_violations, slack_slow, slack_fast | the decoder's routed netlist at the slow and fast Liberty corners, 5 % derate |

Every row is met, the stretch rows too. The transistor-level tone of `make tone` at tt (extracted
core, no mismatch) reads 59.82 dBc at 4 mA and 59.53 dBc at 1 mA on its 256-sample record, against an
ideal limit of 60.08 dBc, and the model agrees with both within 0.3 dB. signoff reports the transistor
rows as met on the schematic, because the bias and the drivers have no layout. The tone of `make tone` was
run with the earlier latch and has not been rerun with the present one.

## SFDR over mismatch

The sfdr rows hold four fixed-seed samples. `make sfdr_yield` runs the model bench over 20 samples at every
corner in both ranges (160 runs on commit 11b1b94, model, extracted core):

| Corner | 1 mA: worst, median | 4 mA: worst, median | Largest tone offset |
|---|---|---|---|
| tt | 60.41, 62.30 dBc | 62.28, 62.34 dBc | 0.057 LSB |
| ss_cold | 55.51, 61.67 dBc | 57.43, 62.32 dBc | 0.101 LSB |
| ss_hot | 57.70, 62.26 dBc | 59.80, 62.34 dBc | 0.079 LSB |
| ff_split | 60.58, 62.30 dBc | 62.29, 62.35 dBc | 0.057 LSB |

All 160 draws hold 54 dBc, the worst by 1.51 dB. The offset is the DC bin, which is the largest spur on
the weakest draws. On the worst draw (ss_cold, 1 mA, sample 7) a transistor-level tone through the same
deck (`make sfdr_draw`, extracted core) reads 59.37 dBc with −0.050 LSB of offset, where the model reads
55.35 dBc with −0.102 LSB, so the model overstates the offset there by about a factor of two and misses
its 3 dB agreement on the safe side (model note). Both the plan's 0.05 LSB offset budget and that
agreement stand on the pending list.

## Plots

![Code ramp and 16-code pattern at tt, 4 mA](ramp.png)

The levels bench at tt in the 4 mA range, with gyra_core extracted, from
`signoff sim signoff/gyra.toml levels --corner tt --at rng=1` on the benches of commit ab5b200 (`make ramp`).

![Model tone spectrum at tt, 4 mA](model_tone.png)

The model's 1024-sample tone at 95.1 MHz, at tt in the 4 mA range without mismatch, with its parameters
from the model bench on the extracted core (`make model_tone` on commit 1082fc1, drawn by
scripts/plots/spectrum.gp). The largest spur is the quantization spur at 18.2 MHz, 62.4 dB below the
tone, as for an ideal 8-bit DAC.

![Impedance of a unary cell into IOUTP](cell_zones.png)

A unary cell's impedance into IOUTP when on, when off and switched, from the cell_ac bench at tt on the
schematic (`make plots`). The switched impedance is what sets the charge that each cell moves when it
switches.

![gyra_core as drawn](gyra_core.png)

The drawn core, about 102 × 216 um: the unit array below, the band of 19 cells and the replica cascode,
and the output buses at the top (`make layout_png`).
