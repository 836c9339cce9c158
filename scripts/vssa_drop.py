"""VSSA drop between the unit sources at 4 mA: a nodal solve of the drawn straps, vias and met5 bus.

Run from the project root: python3 scripts/vssa_drop.py. Sheet and via resistances are the kit's
typical extraction values (met1 125, met5 29 mohm/sq; via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut).
"""

import subprocess

import numpy as np

PX, PY = 4.85, 8.25
I_LSB = 4e-3 / 255
R_STRAP = 0.125 * PX / 0.29                       # met1 row strap, 0.29 um, per column
R_STACK = 4.5 / 7 + 3.41 / 5 + 3.41 / 5 + 0.38    # cuts of one stack from met1 to met5
R_M5 = 0.029 * PY / 3.0                           # met5 strap, 3 um, per tile row
R_M5_FOOT = 0.029 * 1.5 / 3.0                     # lowest stack to the bus
BUS_W = 10.0                                      # met5 bus under the array


def roles():
    tcl = ("source scripts/array_map.tcl\nfor {set r 0} {$r < $rows} {incr r} {\n"
           " set line {}\n for {set c 0} {$c < $cols} {incr c} { lappend line $role($r,$c) }\n puts $line\n}\n")
    text = subprocess.run(["tclsh"], input=tcl, capture_output=True, text=True, check=True).stdout
    return [line.split() for line in text.splitlines() if line.strip()]


def solve(grid, fed_at_centre):
    rows, cols = len(grid), len(grid[0])
    index = {}

    def node(key):
        return index.setdefault(key, len(index))

    links, grounds = [], []
    for h in range(rows + 1):
        for c in range(cols):
            links.append((("m1", h, c), ("m1", h, c + 1), R_STRAP))
        for c in range(1, cols, 2):
            links.append((("m1", h, c), ("m5", h, c), R_STACK))
            if h:
                links.append((("m5", h, c), ("m5", h - 1, c), R_M5))
    for c in range(1, cols, 2):
        if fed_at_centre:
            links.append((("m5", 0, c), ("bus", c), R_M5_FOOT))
            if c + 2 < cols:
                links.append((("bus", c), ("bus", c + 2), 0.029 * 2 * PX / BUS_W))
        else:
            grounds.append((("m5", 0, c), R_M5_FOOT))
    if fed_at_centre:
        grounds += [(("bus", cols // 2 - 1), 0.029 * PX / BUS_W), (("bus", cols // 2 + 1), 0.029 * PX / BUS_W)]
    for a, b, _ in links:
        node(a), node(b)
    g = np.zeros((len(index), len(index)))
    for a, b, ohms in links:
        i, j = node(a), node(b)
        g[i, i] += 1 / ohms
        g[j, j] += 1 / ohms
        g[i, j] -= 1 / ohms
        g[j, i] -= 1 / ohms
    for a, ohms in grounds:
        g[node(a), node(a)] += 1 / ohms
    # a unit's source strap reaches the row strap above its tile, at the tile's left edge
    sources = [("m1", rows - r, c) for r in range(rows) for c in range(cols) if grid[r][c] != "D"]
    current = np.zeros(len(index))
    for key in sources:
        current[node(key)] += I_LSB
    volts = np.linalg.solve(g, current)
    return [volts[node(key)] for key in sources]


grid = roles()
for fed_at_centre, words in ((False, "VSSA joined along the whole bus"), (True, "VSSA joined at the bus centre only")):
    v = solve(grid, fed_at_centre)
    print(f"{words}: {len(v)} units, {len(v) * I_LSB * 1e3:.2f} mA, sources {min(v) * 1e3:.3f} to "
          f"{max(v) * 1e3:.3f} mV, spread {(max(v) - min(v)) * 1e3:.3f} mV")
