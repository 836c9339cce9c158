# GYRA design note

GYRA steers 255 equal unit currents, grouped into 15 unary cells of 16 units and binary cells of 8, 4, 2
and 1, between two outputs that return through 50 ohm to VDDA. Every number here names the bench and
corner that gave it. The block figures come from schematic runs, and the whole-DAC table and the tone
from runs with gyra_core extracted from its drawing, as each says. The note on the drawn core gives the
layout and its extracted figures. Block benches run through
`signoff sim signoff/gyra.toml BENCH --corner CORNER`, and those that read device parameters need
`--schematic`.

## Signal path

The decoder registers the code at CLK rising. Its 19 outputs reach the drivers about tdec later
(0.7 ns at tt), while CLK is still high, so the driver latches hold. At CLK falling the latches open and
every switch pair moves together. The unary cell k (U1 to U15) is steered by thermometer bit k−1 through
SP(k+3) and SN(k+3). Binary bits 0 to 3 drive the cells of 1, 2, 4 and 8 units through SP0 to SP3.

| Block | Where | Contents |
|---|---|---|
| gyra_unit | xschem | one nfet_01v8, W = 7 um, L = 4 um |
| gyra_array | spice, generated | 255 units in groups, a 16-unit replica, 89 dummies, 18 × 20 places |
| gyra_cell_u | xschem | cascode of 16 fingers (1.5/0.3 um) and a switch pair of 16 fingers per side (1.0/0.15 um) |
| gyra_cell_b8 to b1 | xschem | the same switch fingers, the unused ones wired as dummies, and a cascode of w fingers |
| gyra_cell_r | xschem | the replica's own 16-finger cascode |
| gyra_bias | xschem | self-cascoded NMOS mirror legs on IREF, low-VT PMOS mirrors from VDDA, VBC replica |
| gyra_drv | xschem | clock buffer, latch of PMOS and NMOS pass gates with weak keepers, cross-coupled NOR stage, output inverters |
| gyra_core, gyra | spice | array, 19 cells, replica cascode, estimated wire loads; 19 drivers and the bias |

## Unit source and matching

We size the unit by the Pelgrom relation (the 130-nm DAC paper, eq. 1). The kit gives
σ(V_T) = 3.356 mV·um/√(WL) for nfet_01v8 and no β term, so σ(I)/I = 2σ(V_T)/V_ov. The overdrive is lowest
in the 1 mA range. With W = 7 um and L = 4 um (28 um²) the unit runs at V_ov = 0.132 V there, which gives
σ(I_LSB)/I_LSB = 2 × 3.356 mV / (√28 × 0.132 V) = 0.96 %, inside the 1 % budget that keeps INL below
0.5 LSB at 3σ. In the 4 mA range the same unit carries four times the current at V_ov = 0.269 V. We
chose a wider unit than the plan's 20 um² so that this overdrive stays low enough for the slow corners.
The 271 active units put about 30 pF of gate on VBN, as planned.

## Zone-3 sizing of the switched cell

The defining technique is to set the cascode length and switch overdrive from the zone-3 relations of
the 130-nm DAC paper, section III-A, applied as that paper does in section III-C. The array's drain
capacitance C0 is large (293 fF per unary cell, 16 unit drains plus the cascode source and 40 fF of
wiring), so the cell's impedance has no zone-3 plateau below 1 GHz and is capacitive at 95 MHz. The
switched impedance is then A_sw/(ω(C1 + C0/A_casc)), and we size for at least 200 kohm at 100 MHz.

| Quantity (tt, 4 mA, cell_ac bench on the schematic of commit ab5b200) | Value |
|---|---|
| V_GS − V_T of source, cascode and switch | 0.269 V, 0.133 V, 0.051 V (the model's effective switch overdrive is 0.073 V) |
| Eq. 24 bound, 4 (V_gst,casc/V_gst,sw)² L_min | 4.05 um (2.06 um with the effective overdrive) |
| Cascode overlap against switch gate capacitance (the meaning of eq. 23) | 5.9 fF against 12.4 fF |
| C0 on CS, C1 on X (sixteen slices) | 293 fF, 42 fF |
| A_sw, A_casc | 16.4, 56.7 |
| Predicted switched impedance at 100 MHz | 550 kohm |
| Simulated switched impedance at 100 MHz | 548 kohm |

The switch runs in moderate inversion, so the square-law bound of eq. 24 is loose. What eq. 23 really
asks is that the cascode's gate-drain overlap stays small against the switch's gate capacitance, and at
L = 0.3 um it is already half of it. We therefore placed the cascode length at that bound. A sweep of the
cascode length with an earlier switch size gave 543, 669 and 395 kohm at 0.15, 0.3 and 0.8 um, so 0.3 um
is also the best length. The switch is at minimum length, and its 1.0 um fingers come from the ss_cold
headroom (doc/failures/cell-switch-headroom.md).

The switch source X is one uncontacted diffusion island per LSB slice, shared by the cascode drain and
both switch sources, so the schematic gives each of these junctions a third of the drawn island's area and
edge, as the extraction does. Note
that X is the most sensitive node of the cell: on the unsliced schematic, 100 fF of wiring on X in place
of 2 fF dropped the switched impedance from 424 to 164 kohm, so the layout must keep metal off it.

![Unary cell impedance into IOUTP](cell_zones.png)

The plot (cell_ac bench, tt, 4 mA, schematic, `make plots`) shows the zones. The cell is resistive at
about 27 Mohm up to about 1 MHz (3 dB down at 2 MHz), where C0 takes over (zone 2), and falls at 20 dB per
decade from there: 5.2 Mohm at 10 MHz, 548 kohm at 100 MHz and 55 kohm at 1 GHz for the switched impedance.

## Operating points

The cell_ac bench holds the outputs at VDDA − 0.2 V, the worst code, and takes VBC from a copy of the
bias block's replica on an ideal V(CS) reference. Its VBN comes from a plain diode-connected replica, so
the cell carries 2.4 % less than IREP in this bench (244.9 uA at tt), while the core's replica has its own
cascode (see Bias). Margins are V_DS − V_DSAT in mV, and the figure in brackets has the 60 mV excursion of X
subtracted.

| Corner (cell_ac, schematic of commit ab5b200) | V(X) | V(CS) | VBC | Source | Cascode | Switch | Switch V_T |
|---|---|---|---|---|---|---|---|
| tt, 4 mA | 0.860 | 0.346 | 1.230 | 109 | 373 (313) | 644 (584) | 0.887 |
| ss_cold, 4 mA | 0.633 | 0.341 | 1.270 | 130 | 161 (101) | 693 (633) | 0.924 |
| ss_hot, 4 mA | 0.663 | 0.342 | 1.240 | 72 | 156 (96) | 635 (575) | 0.873 |
| ff_split, 4 mA | 1.061 | 0.350 | 1.189 | 83 | 559 (499) | 247 (187) | 0.840 |
| tt, 1 mA | 0.956 | 0.241 | 1.001 | 111 | 631 (571) | 733 (673) | 0.895 |

At ff_split the switch stays saturated because its threshold with body effect (0.840 V) is well above
the 0.56 V that VDDD − VDDA + 0.2 V asks for. At both slow corners the source and the cascode keep more
than 50 mV after the X excursion is subtracted.

## Bias

IREF enters a self-cascoded NMOS input (W = 2/4 um under W = 16/4 um, both gates on IREF), which needs
only about 0.4 V of drain voltage. NMOS legs of the same finger copy 5/16 of IREF always and 15/16 more
when RNG is high, so the 4 mA range is exactly four times the 1 mA range. RNG switches an NMOS leg only,
because a VDDD-level gate cannot turn off a PMOS on VDDA. The range switch is 32 um wide, so the range
leg's drain stays within about 70 mV of VBP. The PMOS mirrors are pfet_01v8_lvt, because the plain
pfet_01v8 needs about 1.25 V of gate drive at this current density and leaves no headroom at 1.62 V
(doc/failures/bias-pfet-headroom.md). They source IREP = 16 I_LSB into the replica.

The PMOS mirror is a low-voltage cascode mirror. For IREP = 640/255 × IREF the output side is 2 × 256/255
times the input, and MPO's width sits 0.2 % below that to centre the systematic errors that are left (see
the table). The cascode gates get their own bias VCM from a diode fed by one NMOS finger always and two
more when RNG is high. Because VCM follows the range, MPD and MPO keep about 0.3 to 0.45 V of source-drain
voltage in both ranges and stay saturated, and MPDC stays saturated at ff_split in the 1 mA range, where
MPD's V_SG is lowest. A fixed VCP, as in the first cut, could not do both
(doc/failures/bias-irep-corners.md). VCP is still there and now only biases the 5 uA top-up of the VBC
leg, which must not follow the range.

The replica's 16 units sit under their own 16-finger cascode (gyra_cell_r), so their drains are at the
cells' V(CS) and the mirror copies IREP into every unit at the same drain voltage. Without it the
replica's drains were at V_GS (0.80 V) while the array's were at 0.35 V, and full scale came out 2.4 %
low at 4 mA and 2.9 % low at 1 mA.

VBC comes from a replica stack, a diode-connected cascode finger on four triode unit replicas whose
gates are on VBN, fed by a PMOS leg that follows RNG. It puts CS about 0.1 V above the unit's V_DSAT in
each range and tracks the corners. The leg's PMOS (MPV, 34 um) sets VBC, and a change of 1 um moves VBC
by about 10 mV. VBC carries 14.6 pF of the kit's MIM capacitor. There is no feedback amplifier and no
self-biased loop, so no stability or start-up check applies.

| bias_dc bench, schematic | IREP error | V(CS) margin | Bias power | RNG settling to 0.5 LSB |
|---|---|---|---|---|
| tt, 4 mA | −0.007 % | 107 mV | 351 uW | 236 ns |
| tt, 1 mA | +0.260 % | 126 mV | 115 uW | 236 ns |
| ss_cold, 4 mA | −0.284 % | 123 mV | 314 uW | 219 ns |
| ss_cold, 1 mA | −0.069 % | 131 mV | 103 uW | 219 ns |
| ss_hot, 4 mA | −0.196 % | 117 mV | 312 uW | 264 ns |
| ss_hot, 1 mA | +0.045 % | 139 mV | 102 uW | 264 ns |
| ff_split, 4 mA | +0.045 % | 72 mV | 315 uW | 258 ns |
| ff_split, 1 mA | +0.286 % | 110 mV | 103 uW | 258 ns |

These errors include about +0.08 % from the 10 Mohm that the bench puts across its IREF source. What is
left is the self-cascodes' finite output resistance against the difference between VBP and the IREF node
(about −0.15 V at ss_cold and +0.3 V at tt in the 1 mA range), and the cascode mirror's drain difference
between VBP and VBN. RNG settling is slower than in the first cut (109 to 121 ns) because VCM must settle
too, and it stays well inside the 1 us that the plan allows.

## Driver

The driver follows the latch and low-crossing driver of the 130-nm DAC paper, section IV-C. A two-stage
local clock buffer drives two pass gates, each a PMOS on CK beside an NMOS on CKB, which write the true
and complement data into a latch of weak keepers while CLK is low. A cross-coupled pair of NOR gates with
weak series pull-ups lets each of its outputs rise only after the other has fallen, which lowers the crossing of its own pair. The output
inverters turn that into a high crossing at the switch gates, so both switches conduct for a moment and X
stays put (make-before-break).

The true data D and the complement DBB come from two separate inverter chains on DB (DB to D, and DB to
DBI to DBB), so the two data nodes carry the same load and neither feeds the other. When a pass gate
opens, the latch node that falls dumps its charge into its data node. In the first cut D also drove the
inverter that makes DBB, so that charge slowed the complement side, and a falling bit came 2 ps after a
rising one at the slow corners (doc/failures/drv-data-skew.md, doc/failures/drv-corner-edges.md).

Both latch nodes are driven from the data inverters in both directions. A PMOS pass gate alone cannot pull
a node below its own threshold, so in the first cut the keeper NMOS (0.42/0.15 um) finished every
falling node. The kit scales the mismatch of so small an nfet_01v8 by about 4, which gives these keepers
a σ(V_T) of 55 mV, and as each one timed one direction only, every driver had its own rise-fall
asymmetry at the SP/SN crossing (20.6 ps σ at ss_cold). Each unary cell then moved up to about 3 fC
more or less charge per on/off pair than the ideal step, and the mean over the 15 cells showed up as a DC
offset of up to 0.2 LSB in the 1 mA tone (doc/failures/drv-keeper-switching-offset.md). The NMOS halves
(MNQ and MNQB, 1/0.15 um) remove the keepers from the timing. MAN1 and MBN1, which start the make, are
2 um wide, which halves their threshold spread.

The output NMOS (1.7 um) sets the break edge, which must stay within 150 ps at ss and soft enough to keep
the X dip small. The output PMOS (3.8 um, two fingers) sets the make edge. Note that X rises mostly
because SP's edge couples into X through the switch that is still off, and the switch that is on carries
that rise over to SN. A faster make edge lifts X further, so this PMOS is no larger than the 150 ps edge
needs. The drv_tran bench loads each driver with the real unary cell (16 gyra_slice leaves on 16 unit
sources, 10 fF of wire on each gate line) with an ideal bias at the 4 mA currents.

| drv_tran bench, schematic (`signoff sim signoff/gyra.toml drv_tran --corner CORNER`, commit 578b85d) | tt | ss_cold | ss_hot | ff_split |
|---|---|---|---|---|
| CLK falling to SP/SN crossing | 0.320 ns | 0.499 ns | 0.458 ns | 0.240 ns |
| Rising against falling bit | 0.07 ps | 0.11 ps | 0.10 ps | 0.05 ps |
| Crossing, as a share of VDDD | 0.981 | 0.992 | 0.990 | 0.965 |
| Worst 10–90 % edge at the switch gates (at most 150 ps) | 111 ps | 138 ps | 148 ps | 96 ps |
| X excursion, down and up (at most 60 mV) | 30 / 45 mV | 20 / 58 mV | 21 / 55 mV | 45 / 62 mV |
| Power per driver, clock share included | 59 uW | 46 uW | 48 uW | 75 uW |

At ff_split X rises 61.7 mV, 1.7 mV over its budget (61.2 mV before the latch had its NMOS pass halves,
commit ab5b200). The earlier figures of this table (50 / 59 mV there) came from a slice schematic that
gave X 1.5 um² of junction. The drawn island is 0.695 um², so the same
make edge lifts it further. The crossed-corner section below gives the attempts to close it, and the
miss stands on the pending list. The cell's margins already allow for 60 mV of X, and at ff_split the
switch keeps 187 mV beyond that.

A hold test with DIN changing 0.15 ns after CLK rising disturbs SP and SN by less than 0.3 mV at every
corner run. Where the first cut missed (a 174 ps edge at ss_hot, X lifted by 64 mV at ff_split on the
bench's old stand-in load), the note doc/failures/drv-corner-edges.md gives the cause and the runs.

## Whole DAC

These figures come from the sign-off run of `taskset -c 0,1 bash .ci/run` in a clean clone of commit
f72069d (the same values as the run of ab5b200), with gyra_core extracted from its drawing (capacitance only) and the bias and drivers as
schematics. signoff reports every row as met on the schematic, because two of the listed cells have no
layout. Where a cell shows two figures they are the 4 mA and the 1 mA range, and the rows with samples
give the worst of the 20 fixed-seed samples.

| Figure (limit) | tt | ss_cold | ss_hot | ff_split |
|---|---|---|---|---|
| Level error against the endpoint line (at most 1 LSB) | 0.044 / 0.095 LSB | 0.047 / 0.093 LSB | 0.036 / 0.080 LSB | 0.039 / 0.094 LSB |
| Level error against the ideal line (at most 1 LSB, own row) | 0.033 / 0.437 LSB | 0.462 / 0.158 LSB | 0.348 / 0.117 LSB | 0.214 / 0.558 LSB |
| Worst ramp step against the mean step (at most 0.1 LSB, own row) | 0.041 / 0.086 LSB | 0.039 / 0.082 LSB | 0.034 / 0.072 LSB | 0.045 / 0.088 LSB |
| DIN from tdec in the levels run (at most 50 ps) | 2.4 ps | 10.8 ps | 10.3 ps | 3.5 ps |
| Nominal INL (at most 0.8 LSB) | 0.0001 / 0.0001 LSB | 0.0001 / 0.0001 LSB | 0.0004 / 0.0003 LSB | 0.0003 / 0.0002 LSB |
| INL, worst of 20 samples (at most 0.8 LSB, stretch 0.5) | 0.116 / 0.217 LSB | | | |
| Settling to 0.5 LSB, 4 mA (at most 4 ns) | 1.17 ns | 1.40 ns | 1.34 ns | 1.06 ns |
| VBN peak move in a full-scale step, 4 mA | 0.30 mV | 0.24 mV | 0.26 mV | 0.40 mV |
| VBN at the sampling instants, from its final value, 4 mA | 0.037 mV | 0.034 mV | 0.036 mV | 0.037 mV |
| Supply gain from VDDA, DC to 100 MHz (at most −40 dB) | −72.7 dB | −73.2 dB | −72.7 dB | −72.4 dB |
| Supply gain from VDDD, DC to 100 MHz (at most −40 dB) | −73.2 dB | −71.0 dB | −68.9 dB | −73.0 dB |
| zout of a unary cell at 100 MHz (at least 20 kohm) | 54.3 kohm | 52.3 kohm | 51.6 kohm | 52.5 kohm |
| Switched impedance 15/\|Y(240) − Y(0)\| at 100 MHz | 1403 kohm | 1560 kohm | 1251 kohm | 536 kohm |
| Power, both supplies and IREF (at most 20 and 9 mW) | 9.51 / 3.51 mW | | | |

The ideal-line error is the gain error of each range. Its largest value, 0.56 LSB at ff_split in the
1 mA range, is 0.44 % of full scale, of which the bias gives 0.29 % (bias_dc bench, Bias section). The
settling times are 0.1 to 0.14 ns longer than in earlier runs because the settle bench now
steps finely enough to resolve the tail (doc/failures/bench-settle-step.md). The INL samples are new draws
of the same seed since the INL bench left out the drivers (CPU note).

### VBN during a step

VBN carries about 44 pF (271 unit gates of 161 fF each at ss_hot, and 0.5 pF of wiring) and recovers
through the replica with a time constant of about 18 ns in the 4 mA range, so its kick is budgeted as an
amplitude of at most 0.1 mV. The kick comes from X. In a full-scale step every switch source rises by
about 54 mV at ss_hot during the make-before-break overlap, and the cascodes pass about 1/33 of that to
CS, 1.65 mV. The 255 unit sources couple CS into VBN through their gate-drain capacitance (6.4 fF each,
1.6 pF in all), which predicts 0.061 mV against the 0.074 mV seen in a settle run with every CS node
saved. REP (0.29 mV) and VBC (0.36 mV) add little, because only the 16 replica units and the replica's
cascode tie them to VBN. The settle bench gave at most 0.075 mV on that schematic, with the core's estimated wire loads.
On the extracted core the settle bench gives 0.24 to 0.40 mV (CI run of commit ab5b200, table above), so
the amplitude budget is not met there, but the shape of the kick is different. In the settle run at tt in
the 4 mA range (`signoff sim signoff/gyra.toml settle --corner tt`, benches of commit ab5b200) VBN swings
+0.25 mV and then −0.14 mV within 300 ps of the switching, while the outputs cross, and is back to within
0.04 mV of its new level 0.6 ns after CLK falling. That level then drifts by 0.02 mV over 25 ns with the
replica's time constant. At the sampling instant, 4.5 ns after CLK falling, VBN is within 0.038 mV of its
final value after every one of the four full-scale steps of the run, inside the 0.1 mV budget, and the
CI run gives at most 0.037 mV at every corner. The fast
part is therefore a coupling through the drawn wiring, not a change of the units' bias that the samples
would see. The extraction gives VBN 16 to 19 fF of wiring capacitance to each unary CS net and 3 to 8 fF
to each binary one, beside the 6.4 fF of gate-drain capacitance of every unit. Which switching node
drives the spike has not been traced further, and the amplitude stands on the pending list.

## Dynamic linearity

A binary cell keeps the unary cell's sixteen slices so that its driver and both outputs see nearly a
unary cell's load, and the slices beyond its weight are dummies with the cascode off. Half of the dummy
slices have their drains crossed, so the charge that their switch gates couple into the outputs cancels
in pairs. On the first cut the dummy fingers all sat on their own side, and a major carry moved about 44
fC for a step of one LSB, which put the 96 MHz tone at 47.5 dBc in the 1 mA range (tone bench, tt,
schematic, cells of commit d90c133). With the crossed slices the tone reaches the ideal limit of its
record in both ranges (about 60 dBc, tone bench, tt, schematic). doc/tone.md has the tone, the glitch
bench that traced the cause, and what is left. Note that the dummies carry no current, so a binary
driver sees less gate load than a unary one and switches up to 5 ps early (glitch bench, tt, 4 mA,
schematic), against the plan's skew budget of 2 ps.

## Decoder and benches

rtl/gyra_dec.sv decodes D[7:4] into 15 thermometer bits and passes D[3:0] through one AND level with
RST_N, which matches the last level of the thermometer decode, before 19 identical flops with an
asynchronous active-low reset. Yosys maps it to 48 sky130_fd_sc_hd cells, and scripts/gates_to_spice.tcl
turns that netlist into a SPICE subcircuit with supplies for the power bench.

The levels and settle benches run the decoder as a d_cosim model with its outputs delayed by tdec, then
through bridges with 100 ps edges straight to the drivers' DIN inputs. The decoder's clock is a digital
copy of the CLK pin's, advanced by the bridge delay and the pin clock's own buffer, which a short run
at the start of each deck measures, so DIN crosses mid-supply tdec after the CLK pin. The main
run measures that delay again and stops with an error when a rising or falling DIN is more than 50 ps
off, so the latch's hold margin is tested at the tdec of every corner.

Two details keep that timing exact. The copy comes from a vector file through a digital delay, because
an analog copy through an XSPICE bridge is seen only at simulator time points and needed 1 ps edges to
hold its instant. And a pulse source puts a breakpoint on every decoder event, because a bridge starts
its ramp at the event while the solver, which does not see digital events, may already have stepped past
it. Without that breakpoint a ramp could start up to one time step early, and the main run's DIN moved by
up to 54 ps from the calibration runs. The CPU note gives the runs.

## Crossed corners

The four locked corners pair each process corner with one setting of supply and temperature. To see
whether a block stops working between them, we ran the three block benches once at crossings that the
specification's ranges allow (each supply from 1.62 to 1.98 V, −10 to 70 C). These runs judge no row and
are not part of CI. `make crossed` reruns them from benches/crossed/gyra_crossed.toml and prints the
figures, in about 10 minutes with two ngspice runs at a time. Each figure below comes from
`signoff sim benches/crossed/gyra_crossed.toml BENCH --corner CROSSING`, with `--schematic --at rng=0,1`
for bias_dc and cell_ac, and is from the schematic.

| Crossing | Process | Temperature | VDDA | VDDD | res, cap | tdec |
|---|---|---|---|---|---|---|
| ss_cold_vddd_high | ss | −10 C | 1.62 V | 1.98 V | high | 1.5 ns |
| ff_hot_low | ff | 70 C | 1.62 V | 1.62 V | low | 0.2 ns |
| ff_cold_high | ff | −10 C | 1.98 V | 1.98 V | low | 0.2 ns |
| ss_cold_rc_low | ss | −10 C | 1.62 V | 1.62 V | low | 1.5 ns |
| ss_hot_rc_low | ss | 70 C | 1.62 V | 1.62 V | low | 1.5 ns |
| ff_split_rc_high | ff | 70 C | 1.62 V | 1.98 V | high | 0.2 ns |
| sf_hot_low, fs_hot_low | sf, fs | 70 C | 1.62 V | 1.62 V | typical | 1.5 ns |
| sf_split, fs_split | sf, fs | 70 C | 1.62 V | 1.98 V | typical | 0.2 ns |

Each crossing takes tdec from the nearest locked corner. The three res and cap crossings keep the
temperature and supplies of ss_cold, ss_hot and ff_split and swap res and cap. In the kit these two
settings reach only resistors and capacitors, and the only one in these blocks is the MIM capacitor on
VBC, so the cell and driver benches give exactly the figures of the locked corner there, and the bias
moves only its RNG settling, by about 2 ns. The skewed
corners run the driver alone (sf is slow NMOS with fast PMOS, fs the reverse). We ran each at low VDDD and
70 C, where the edges are slowest (as at ss_hot), and at VDDD 1.98 V over VDDA 1.62 V, where X is kicked
hardest (as at ff_split).

The IREP error has no budget of its own in this note, so we hold it to the full-scale row. A gain error
of 0.78 % of full scale puts the end codes 1 LSB off the ideal line.

| bias_dc | IREP error, 4 / 1 mA | V(CS) margin, 4 / 1 mA | RNG settling | Met |
|---|---|---|---|---|
| Budget | within ±0.78 % | at least 50 mV | at most 1 us | |
| ss_cold_vddd_high | −0.270 / −0.069 % | 129 / 135 mV | 219 ns | yes |
| ff_hot_low | −0.012 / +0.286 % | 67 / 105 mV | 257 ns | yes |
| ff_cold_high | +0.200 / +0.503 % | 85 / 114 mV | 213 ns | yes |
| ss_cold_rc_low | −0.284 / −0.069 % | 123 / 131 mV | 220 ns | yes |
| ss_hot_rc_low | −0.196 / +0.045 % | 117 / 139 mV | 266 ns | yes |
| ff_split_rc_high | +0.045 / +0.286 % | 72 / 110 mV | 256 ns | yes |

At ff_cold_high the 1 mA range comes out 0.50 % high, the largest IREP error of any corner run, which is
0.64 LSB at the end codes from the bias alone. The bias there also draws 388 uW in the 4 mA range,
against 315 uW at ff_split.

The cell_ac table gives the margins of the on cell in the 4 mA range in mV, with 60 mV of X excursion
subtracted from the cascode and switch. The switch must also keep its threshold above
VDDD − VDDA + 0.2 V. The 1 mA range has more margin at every crossing, the least being a source margin of
91 mV at ss_hot_rc_low.

| cell_ac, 4 mA | Source | Cascode | Switch | Switch V_T, bound | Switched impedance at 100 MHz | Met |
|---|---|---|---|---|---|---|
| Budget | at least 50 | at least 50 | above 0 | V_T above bound | at least 200 kohm | |
| ss_cold_vddd_high | 136 | 406 | 316 | 0.960 V, 0.56 V | 526 kohm | yes |
| ff_hot_low | 78 | 194 | 506 | 0.811 V, 0.20 V | 487 kohm | yes |
| ff_cold_high | 140 | 539 | 575 | 0.884 V, 0.20 V | 526 kohm | yes |
| ss_cold_rc_low | 130 | 101 | 633 | 0.924 V, 0.20 V | 565 kohm | yes |
| ss_hot_rc_low | 72 | 96 | 575 | 0.873 V, 0.20 V | 527 kohm | yes |
| ff_split_rc_high | 83 | 499 | 187 | 0.840 V, 0.56 V | 392 kohm | yes |

These cell runs used a copy of the cell bench whose off-switch path pointed at the first slice
(xcellon.xs1.xmsn). The bench itself had kept the path of the unsliced cell and stopped with an ngspice
error. It now reads that slice too, and counts C0 and C1 over all sixteen slices. The path only feeds the
zone-3 estimate, so none of the figures above depends on it.

| drv_tran | CLK falling to crossing | Rising against falling bit | Crossing, share of VDDD | Worst edge | X down / up | Met |
|---|---|---|---|---|---|---|
| Budget | at most 0.7 ns | at most 2 ps | high | at most 150 ps | at most 60 / 60 mV | |
| ss_cold_vddd_high | 0.348 ns | 0.10 ps | 0.980 | 103 ps | 35 / 46 mV | yes |
| ff_hot_low | 0.355 ns | 0.13 ps | 0.975 | 115 ps | 30 / 42 mV | yes |
| ff_cold_high | 0.265 ns | 0.07 ps | 0.965 | 87 ps | 49 / 56 mV | yes |
| ss_cold_rc_low | 0.545 ns | 0.18 ps | 0.992 | 134 ps | 21 / 59 mV | yes |
| ss_hot_rc_low | 0.493 ns | 0.15 ps | 0.988 | 144 ps | 23 / 55 mV | yes |
| ff_split_rc_high | 0.261 ns | 0.07 ps | 0.958 | 94 ps | 52 / 61.2 mV | no, X rises 61.2 mV |
| sf_hot_low | 0.448 ns | 0.18 ps | 0.980 | 129 ps | 28 / 43 mV | yes |
| fs_hot_low | 0.397 ns | 0.14 ps | 0.984 | 130 ps | 24 / 49 mV | yes |
| sf_split | 0.312 ns | 0.09 ps | 0.963 | 104 ps | 49 / 55 mV | yes |
| fs_split | 0.285 ns | 0.08 ps | 0.970 | 104 ps | 40 / 58 mV | yes |

These driver runs are of the latch before it had its NMOS pass halves and have not been repeated since.

The one miss is not caused by the crossing. The locked ff_split gives the same 52.4 / 61.2 mV today
(`signoff sim signoff/gyra.toml drv_tran --corner ff_split`), and ss_cold gives 21 / 59.1 mV. The driver
table above was remade on this schematic. Its earlier figures were made before the slice took the X
island as drawn (0.695 um² in all, where the earlier schematic gave the three devices 1.5 um²). The
smaller island puts less capacitance on X, so the same make edge lifts it further. The drv_tran deck of
that ff_split run, edited by hand to the earlier junction areas on X, gives 49.5 / 58.6 mV, which matches
the earlier table. One driver size alone does not close it at ff_split. With the
output PMOS at 3.4 um in place of 3.8 um X rises by 59.9 mV, but the crossing falls to 0.939 of VDDD and X
dips by 77.6 mV, and the break pull-down at 1.5 or 1.9 um leaves the rise at 61.3 or 61.1 mV. A larger
island does close it, at a price in impedance. The cell_ac deck of ff_split_rc_high, edited the same way,
gives 322 kohm of switched impedance at 100 MHz against 392 kohm with the island as drawn.
