# GYRA drawn core

gyra_core is painted in Magic by layout/gyra_core.tcl, and `make layout` writes build/layout/gyra_core.mag
and .gds from it. The core holds the 18 × 20 unit array of the placement map, a band of nineteen switched
cells and the replica cascode above it, and the two output buses above the band. The script reads the
placement map from scripts/array_map.tcl, the same file that writes spice/gyra_array.spice, so the drawing
and the netlist agree on which unit belongs to which group. The core measures about 102 × 216 um (22029 um² by
the sign-off's area figure). `make layout_png` draws the picture below.

![gyra_core: the unit array below, the band of cells and the output buses above](gyra_core.png)

## Unit array

Every unit (nfet_01v8, W = 7 um, L = 4 um) is the same 4.85 × 8.25 um tile, translated and never mirrored.
Its gate runs vertically with the source on the left and the drain on the right, and its gate contacts
sit in a row below the channel. Each tile row has a substrate tap row along its bottom, so every unit has
the same neighbours, and the dummy ring of rows 0 and 17 and columns 0 and 19 closes the array on all four
sides. Dummies tie gate, drain and source to VSSA.

The gate contact row of each tile row joins a met1 VBN line, and a met2 strap on the right of the array
joins the rows and the replica cascode's drains. Each source is strapped on met1 up to the tap row above
it. The tap rows carry 0.29 um met1 VSSA straps, which meet stacks of via1 to via4 at every other column
boundary, and the stacks land on ten 3 um met5 straps that run down into a 10 um met5 bus along the bottom.
VSSA is labelled on that bus.

A drain is contacted over 0.5 um at its middle only, which keeps the source nets light. The drain's
uncontacted diffusion (120 ohm/sq in the kit's extraction rules) adds about 200 ohm, about 3 mV at 4 mA in
series with every unit's drain alike. The capacitance-only extraction does not carry it.

## Source trees

Every group joins its four quarters in the same way. In each half of the array a met3 bar runs along
the group's block row and joins its two quarters there, and the group's met4 trunk takes up both bars and
runs on through the band as its cell's CS line. In each block column of a quarter, a met2 riser on the
drain side joins the two units of that column to the bar. The unary bars all run between the risers of the
outermost quarters (x = 9.1 to 91.9 um), so the fifteen unary trees carry the same bar metal whatever the
place of their quarters. A group takes bar track k in the top half and track 3 − k in the bottom half,
which evens out the riser lengths. The replica's bars run on to its trunk at the right end of the band.
The binary groups sit in the centre columns, and their bars run out to their cells at the ends of the band.

## Switched cells

The band has one column per cell at the array's 4.85 um pitch, offset so that each trunk runs between two
VSSA straps:

| Band column | 0 | 1 | 2 to 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|
| Cell | b8 (B3) | b2 (B1) | u, U1 to U15 | b1 (B0) | b4 (B2) | replica cascode |

A cell is a column of sixteen slices at 2.85 um pitch. A slice is one diffusion in a T shape. The cascode
stem (W = 1.5 um) has its source contact row at the bottom and its gate above it. Above the gate a
2.47 × 0.175 um crossbar joins two 1 um switch legs, each crossed by its switch gate and contacted at its
top. The island X is the stem above the cascode gate, the crossbar and the legs up to the switch gates
(0.695 um² and 5.74 um of edge), and only the three gates touch it. No metal runs over any island. Every
vertical line of the cell passes outside the legs, and the source contact reaches the cell's CS line
through a stack at its left end, below the island.

The output lines run on met3 along the cell boundaries and alternate between IOUTP and IOUTN, so each cell
has one line of each kind and a cell's left leg belongs to IOUTP in even columns and to IOUTN in odd ones.
The switch gate lines run on met2 over the gate contacts and are labelled at the top edge. The dummy slices
of the binary cells follow the list per cell kind at the top of the script. A crossed dummy takes its left
drain over to the right line on a met1 jog above the slice and its right drain to the left line on met3,
and the next crossed dummy does it the other way round, so both outputs get the same metal. Every slice row
has a VBC line and a VSSA line on met1 across the band, strapped at both ends, and taps stand between the
cells. Each cell's output lines rise to both met4 buses along the top and join their own there, so every
cell reaches the buses at the same distance from that edge.

## Ports

| Port | Layer | Place |
|---|---|---|
| VBN | met2 | strap on the right of the array |
| VBC | met2 | strap on the left of the band |
| SP18 to SP0, SN18 to SN0 | met2 | top ends of the cells' switch gate lines |
| IOUTP, IOUTN | met4 | left ends of the two buses |
| VSSA | met5 | bus along the bottom |

## Drawn figures

The capacitances are the sums of the wiring capacitors on each net in build/extracted/gyra_core.spice from
`signoff extract signoff/gyra_core.toml gyra_core` (capacitance only, couplings to other nets included).

| Figure | Drawn | Budget |
|---|---|---|
| CS net of a unary cell | 61.4 to 72.3 fF, mean 66.5 fF (−7.6 %, +8.7 %) | at most 60 fF, all within ±10 % of the mean |
| CS nets of the binary cells (B3, B2, B1, B0) and REP | 43.7, 33.1, 30.2, 20.6 and 66.4 fF | about the same as the unary ones |
| IOUTP against IOUTN | 231.5 and 228.6 fF, 1.3 % apart | within 2 %, each at most 0.3 pF |
| X island of a slice | 0.695 um², no li or metal over any of the 304; fringe from the gates and contacts around it, 0.10 fF at most | no metal |
| VSSA drop between any two units at 4 mA | 0.31 mV, or 0.36 mV with VSSA fed at the bus centre only | at most 0.5 mV |

The figures hold for the drawing of commit aae02af and after. `$PYTHON_EXE scripts/check_islands.py
build/layout/gyra_core.gds` finds the 304 islands in the GDS and what lies over them.

The unary CS nets are within their spread, but all fifteen are above 60 fF, so that budget is not met.
Trial extractions with parts of the script left out put the worst one (U12, 72.3 fF) at about 40 fF in its
two bars with their risers and drains, 19 fF in its trunk across the array and 14 fF in its cell, where
about 4 fF of it couples to the output line beside the CS line. The met5 VSSA straps alone add 5 to 7 fF
to every group. The binary groups' trees are short by nature, so their CS nets stay lighter. The failure
note on the source-net capacitance tells how the first drawing came out.

### VSSA drop

The kit's typical extraction values are 125 mohm/sq for met1 and 29 mohm/sq for met5, and 4.5, 3.41, 3.41
and 0.38 ohm a cut for via1 to via4. At 4 mA every unit carries I_LSB = 15.7 uA, and the 271 active units
(the replica's included) draw 4.25 mA. A stack collects the unit whose source lands on its column boundary
and half of each unit beside it, 31.4 uA, through 7, 5, 5 and 1 cuts, or 2.39 ohm, which is 75 uV and the
same for every stack but the two at the array's edges. A 3 um met5 strap has 80 mohm per tile row, and
its current grows by 31.4 uA at each of the 16 active rows, so the top active row sits
0.080 ohm × 31.4 uA × (1 + 2 + … + 15) = 0.30 mV above the bottom one. The row straps add 16 uV between a
unit at a stack and one midway. `tclsh scripts/vssa_drop.tcl` solves the whole network (straps, stacks,
met5 and the bus) and gives a spread of 0.305 mV with VSSA joined along the bus and 0.361 mV with VSSA
joined at the middle of the 10 um bus only.

## Sign-off

`signoff run signoff/gyra_core.toml` at commit aae02af passes DRC (the kit's KLayout deck and Magic's full rules) and LVS,
and the zout row holds at every corner on the extracted core with the bias and drivers as schematics.
Signoff counts that row as met on the schematic, because the bench also holds those two undrawn blocks, and
it stands on the pending list for that reason alone. The run ends SIGNOFF OPEN.

| zout bench, extracted gyra_core | tt | ss_cold | ss_hot | ff_split |
|---|---|---|---|---|
| zout at code 240, 100 MHz (at least 20 kohm) | 54.33 kohm | 52.32 kohm | 51.65 kohm | 52.56 kohm |
| switched impedance at 100 MHz | 1426 kohm | 1589 kohm | 1256 kohm | 539 kohm |

The extracted netlist holds 1288 devices: the 360 units, each its own transistor with no m, and the 912
slice fingers and 16 replica fingers. It carries 2948 wiring capacitors, 2.93 pF in all. The planted layout
fault, tests/faults/binary_riser_column.patch, draws one riser of the 2-unit binary cell in the wrong
column and is caught by LVS, as is the slice schematic fault tests/faults/switch_finger_width.patch.

The whole DAC simulates this netlist in every bench of gyra.toml. Its settle bench at tt
(`signoff sim signoff/gyra.toml settle --corner tt`) gives 1.08 ns to 0.5 LSB and a VBN peak of 0.31 mV,
and took 4.3 CPU-minutes on one core, extraction included, against 3.5 with the core's schematic, which
has every finger too.
