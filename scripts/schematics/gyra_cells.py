# Writes the unit and switched-cell schematics of GYRA (xschem/gyra_unit.sch, gyra_cell_u.sch, gyra_cell_b*.sch).
from table import KIT_DRAIN, KIT_SOURCE, Schematic

# shared X island per I_LSB slice: 1.5 x 1.0 um, split by gate width (cascode 1.5, two switches 1.0)
X_CASCODE = "ad=0.643 pd=2.143"
X_SWITCH = "as=0.429 ps=1.429"

CELL_PORTS = [("iopin", "CS"), ("ipin", "VBC"), ("ipin", "SP"), ("ipin", "SN"),
              ("iopin", "IOUTP"), ("iopin", "IOUTN"), ("iopin", "VSSA")]

# unit source
schematic = Schematic("gyra_cells.py")
schematic.device("M1", "nfet_01v8", 7, 4, "D", "G", "S", "S", "W L = 28 um2 gives 0.96 % sigma(I_LSB) at 1 mA")
schematic.ports([("iopin", "D"), ("ipin", "G"), ("iopin", "S")])
schematic.write("gyra_unit")


# switched cell of a weight, with the unary cell's 16 switch fingers per side
def cell(name, weight):
    schematic = Schematic("gyra_cells.py")
    schematic.device("MC", "nfet_01v8", 1.5, 0.3, "X", "VBC", "CS", "VSSA",
                     f"cascode, one finger per I_LSB ({weight}), short L per the zone-3 bound",
                     mult=weight, drain_area=X_CASCODE)
    schematic.device("MSP", "nfet_01v8", 1, 0.15, "IOUTP", "SP", "X", "VSSA",
                     f"switch, minimum L, one finger per I_LSB ({weight})", mult=weight, source_area=X_SWITCH)
    schematic.device("MSN", "nfet_01v8", 1, 0.15, "IOUTN", "SN", "X", "VSSA",
                     f"switch, minimum L, one finger per I_LSB ({weight})", mult=weight, source_area=X_SWITCH)
    if weight < 16:
        dummies = 16 - weight
        schematic.device("MDP", "nfet_01v8", 1, 0.15, "IOUTP", "SP", "IOUTP", "VSSA",
                         f"dummy fingers ({dummies}), same SP and IOUTP load as a unary cell", mult=dummies)
        schematic.device("MDN", "nfet_01v8", 1, 0.15, "IOUTN", "SN", "IOUTN", "VSSA",
                         f"dummy fingers ({dummies}), same SN and IOUTN load as a unary cell", mult=dummies)
    schematic.text("X is one uncontacted island per I_LSB slice, 1.5 x 1.0 um, bounded by the cascode gate and both switch gates.\n"
                   "Its area and free edge are split between the three devices by gate width.", 0, 700)
    schematic.ports(CELL_PORTS)
    schematic.write(name)


cell("gyra_cell_u", 16)
for weight in (8, 4, 2, 1):
    cell(f"gyra_cell_b{weight}", weight)
