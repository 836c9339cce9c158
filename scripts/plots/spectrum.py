#!/usr/bin/env python3
"""Spectrum of a model tone run, in dB against the fundamental, for the datasheet plot."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sfdr import POINTS_PER_SAMPLE, InputError, falling_edges, read_codes, read_table, spectrum  # noqa: E402

RECORD = 1024


def main():
    if len(sys.argv) != 3:
        print("usage: spectrum.py RUN_FOLDER OUT.dat", file=sys.stderr)
        return 1
    folder, out = sys.argv[1:]
    try:
        table = read_table(os.path.join(folder, "tone.dat"), ["time", "vdiff", "clk"])
        codes = read_codes(os.path.join(folder, "tone.codes"))
    except InputError as message:
        print(f"Error: {message}", file=sys.stderr)
        return 1

    # the record's periods, resampled evenly as the SFDR analysis does
    time, vdiff = table["time"], table["vdiff"]
    edges = falling_edges(time, table["clk"])
    first = len(codes) - RECORD
    if len(edges) < len(codes):
        print(f"Error: {len(edges)} conversion edges for {len(codes)} codes", file=sys.stderr)
        return 1
    period = (edges[len(codes) - 1] - edges[first]) / (RECORD - 1)
    count = RECORD * POINTS_PER_SAMPLE
    grid = edges[first] + np.arange(count) * (RECORD * period / count)
    power = spectrum(np.interp(grid, time, vdiff))[: RECORD // 2 + 1]

    fundamental = 1 + int(np.argmax(power[1:]))
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[fundamental])
    frequency = np.arange(len(power)) / (RECORD * period)
    np.savetxt(out, np.column_stack((frequency / 1e6, level)), fmt="%.6g", header="mhz dbc", comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
