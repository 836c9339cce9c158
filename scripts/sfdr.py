#!/usr/bin/env python3
"""SFDR of a coherent tone over the first Nyquist zone, beside the ideal limit of its codes."""

import argparse
import os
import sys

import numpy as np

POINTS_PER_SAMPLE = 64


class InputError(Exception):
    pass


def read_table(path, wanted):
    if not os.path.isfile(path):
        raise InputError(f"no table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise InputError(f"{path} holds no data")
    names = lines[0]
    for name in wanted:
        if name not in names:
            raise InputError(f"{path} has no column {name} (it has: {', '.join(names)})")
    rows = []
    for number, values in enumerate(lines[1:], start=2):
        if len(values) != len(names):
            raise InputError(f"{path} line {number} has {len(values)} values for {len(names)} columns")
        try:
            row = [float(value) for value in values]
        except ValueError:
            raise InputError(f"{path} line {number}: '{' '.join(values)}' is not a row of numbers")
        if not all(np.isfinite(row)):
            raise InputError(f"{path} line {number}: '{' '.join(values)}' is not a row of numbers")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, names.index(name)] for name in wanted}


def read_codes(path):
    if not os.path.isfile(path):
        raise InputError(f"no code list {path}")
    with open(path) as handle:
        words = handle.read().split()
    if not words:
        raise InputError(f"{path} holds no codes")
    codes = []
    for word in words:
        if not word.isdigit() or int(word) > 255:
            raise InputError(f"{path}: '{word}' is not a code from 0 to 255")
        codes.append(int(word))
    return np.array(codes)


def falling_edges(time, clock):
    level = 0.5 * (clock.min() + clock.max())
    index = np.nonzero((clock[:-1] > level) & (clock[1:] <= level))[0]
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def spectrum(samples):
    """Power per bin of a periodic record, DC alone and every other bin one-sided."""
    power = np.abs(np.fft.rfft(samples) / len(samples)) ** 2
    power[1:] *= 2
    return power


def sfdr(power, fundamental, last):
    """Fundamental against the largest other bin from DC to bin `last`, in dB, and that bin."""
    zone = power[: last + 1].copy()
    zone[fundamental] = 0.0
    spur = int(np.argmax(zone))
    if zone[spur] == 0.0:
        return np.inf, spur
    return 10 * np.log10(power[fundamental] / zone[spur]), spur


def analyse(time, vdiff, clock, codes, record):
    if len(codes) < record or record < 8:
        raise InputError(f"a record of {record} samples needs as many codes, and there are {len(codes)}")
    if np.any(np.diff(time) < 0):
        raise InputError("the table's time column is not in order")
    edges = falling_edges(time, clock)
    first = len(codes) - record
    if len(edges) < len(codes):
        raise InputError(f"the run has {len(edges)} conversion edges for {len(codes)} codes")
    period = (edges[len(codes) - 1] - edges[first]) / (record - 1)
    start = edges[first]
    stop = start + record * period
    if stop > time[-1]:
        raise InputError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the record does at {stop * 1e9:.3f} ns")

    # even resampling of the continuous output, and the ideal zero-order hold on the same grid
    count = record * POINTS_PER_SAMPLE
    grid = start + np.arange(count) * (record * period / count)
    keep = np.concatenate(([True], np.diff(time) > 0))
    measured = np.interp(grid, time[keep], vdiff[keep])
    ideal = np.repeat(codes[first:] - 127.5, POINTS_PER_SAMPLE)

    # first Nyquist zone: bins 0 to record/2, in units of 1/(record period)
    ideal_power = spectrum(ideal)
    last = record // 2
    fundamental = 1 + int(np.argmax(ideal_power[1 : last + 1]))
    measured_db, spur = sfdr(spectrum(measured), fundamental, last)
    ideal_db, _ = sfdr(ideal_power, fundamental, last)
    return {
        "sfdr_db": measured_db,
        "sfdr_ideal_db": ideal_db,
        "spur_mhz": spur / (record * period) / 1e6,
        "tone_mhz": fundamental / (record * period) / 1e6,
        "mean_vdiff": float(np.mean(measured)),
        "mean_code": float(np.mean(codes[first:])),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with columns time, vdiff and clk")
    parser.add_argument("codes", help="code list of the run, one code per conversion edge")
    parser.add_argument("--record", type=int, default=256, help="samples in the record, the last of the list")
    arguments = parser.parse_args()
    try:
        columns = read_table(arguments.table, ["time", "vdiff", "clk"])
        codes = read_codes(arguments.codes)
        figures = analyse(columns["time"], columns["vdiff"], columns["clk"], codes, arguments.record)
    except InputError as message:
        print(f"Error: {message}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"sfdr_ideal_db = {figures['sfdr_ideal_db']:.2f}")
    print(f"spur_mhz = {figures['spur_mhz']:.3f}")
    print(f"tone_mhz = {figures['tone_mhz']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
