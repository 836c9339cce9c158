#!/usr/bin/env python3
"""Figures of a model run: settled levels against the transistor levels, and the SFDR of both tones."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from sfdr import InputError, analyse, falling_edges, read_codes  # noqa: E402

LEVEL_CODES = [round(255 * k / 31) for k in range(32)]
TONE_RECORD = 1024
MAKE_TONE_RECORD = 256
AGREEMENT_DB = 3.0

# a level is read this far into the last period of its code, before the next code switches
SETTLED_AT = 0.9


# The model's tables run to 100k rows, so numpy parses them, to the same doubles as float().
def read_table(path, wanted):
    if not os.path.isfile(path):
        raise InputError(f"no table {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as message:
            raise InputError(f"{path} holds a line that is not a row of numbers ({message})")
    if not names or len(data) == 0:
        raise InputError(f"{path} holds no data")
    for name in wanted:
        if name not in names:
            raise InputError(f"{path} has no column {name} (it has: {', '.join(names)})")
    if data.shape[1] != len(names):
        raise InputError(f"{path} has {data.shape[1]} values a row for {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path} holds a line that is not a row of numbers (a value is not finite)")
    return {name: data[:, names.index(name)] for name in wanted}


def read_run(folder, name):
    table = read_table(os.path.join(folder, name + ".dat"), ["time", "vdiff", "clk"])
    codes = read_codes(os.path.join(folder, name + ".codes"))
    return table, codes


def tone_figures(folder, name, record):
    table, codes = read_run(folder, name)
    return analyse(table["time"], table["vdiff"], table["clk"], codes, record)


def settled_levels(folder):
    """The model's level of each code of the levels run, read at the end of the code's last period."""
    table, codes = read_run(folder, "levels")
    time, vdiff = table["time"], table["vdiff"]
    edges = falling_edges(time, table["clk"])
    if len(edges) < len(codes) + 1:
        raise InputError(f"the levels run has {len(edges)} conversion edges for {len(codes)} codes")
    last = [i for i in range(len(codes)) if i + 1 == len(codes) or codes[i + 1] != codes[i]]
    if [int(codes[i]) for i in last] != LEVEL_CODES:
        raise InputError("the levels run does not hold the 32 codes round(255 k / 31) in order")
    times = [edges[i] + SETTLED_AT * (edges[i + 1] - edges[i]) for i in last]
    return np.interp(times, time, vdiff)


def endpoint_line(levels_path):
    """Zero level and LSB of the transistor levels' endpoint line, and the levels themselves."""
    transistor = read_table(levels_path, ["code", "vdiff"])
    if list(transistor["code"].astype(int)) != LEVEL_CODES or not np.all(transistor["code"] == np.round(transistor["code"])):
        raise InputError(f"{levels_path} does not hold the 32 codes round(255 k / 31) in order")
    lsb = (transistor["vdiff"][-1] - transistor["vdiff"][0]) / 255
    if not lsb > 0:
        raise InputError(f"{levels_path} does not rise from code 0 to code 255")
    return transistor["vdiff"][0], lsb, transistor["vdiff"]


def level_error(levels_path, folder):
    _, lsb, levels = endpoint_line(levels_path)
    error = np.abs(settled_levels(folder) - levels) / lsb
    worst = int(np.argmax(error))
    return error[worst], LEVEL_CODES[worst]


def offset_lsb(tone, levels_path):
    """The record's mean output less the mean of its codes on the endpoint line, in LSB."""
    zero, lsb, _ = endpoint_line(levels_path)
    return (tone["mean_vdiff"] - zero) / lsb - tone["mean_code"]


def figures(levels_path, folder):
    error, code = level_error(levels_path, folder)
    tone = tone_figures(folder, "tone", TONE_RECORD)
    record = tone_figures(folder, "record", MAKE_TONE_RECORD)
    print(f"model_err_lsb = {error:.4f}")
    print(f"model_err_code = {code}")
    print(f"sfdr_db = {tone['sfdr_db']:.2f}")
    print(f"offset_lsb = {offset_lsb(tone, levels_path):.4f}")
    print(f"sfdr_ideal_db = {tone['sfdr_ideal_db']:.2f}")
    print(f"sfdr_spur_mhz = {tone['spur_mhz']:.3f}")
    print(f"sfdr_tone_db = {record['sfdr_db']:.2f}")
    print(f"offset_tone_lsb = {offset_lsb(record, levels_path):.4f}")
    print(f"sfdr_tone_ideal_db = {record['sfdr_ideal_db']:.2f}")
    print(f"sfdr_tone_spur_mhz = {record['spur_mhz']:.3f}")
    return 0


def compare(folder, transistor_table, levels_path=None):
    """The model's record against the transistor-level tone on the same codes."""
    model = tone_figures(folder, "record", MAKE_TONE_RECORD)
    table = read_table(transistor_table, ["time", "vdiff", "clk"])
    codes = read_codes(os.path.join(folder, "record.codes"))
    transistor = analyse(table["time"], table["vdiff"], table["clk"], codes, MAKE_TONE_RECORD)
    difference = model["sfdr_db"] - transistor["sfdr_db"]
    print(f"sfdr_tone_db = {model['sfdr_db']:.2f}")
    print(f"sfdr_tone_spur_mhz = {model['spur_mhz']:.3f}")
    print(f"transistor_sfdr_db = {transistor['sfdr_db']:.2f}")
    print(f"transistor_spur_mhz = {transistor['spur_mhz']:.3f}")
    if levels_path:
        print(f"offset_tone_lsb = {offset_lsb(model, levels_path):.4f}")
        print(f"transistor_offset_lsb = {offset_lsb(transistor, levels_path):.4f}")
    print(f"difference_db = {difference:+.2f}")
    if not abs(difference) <= AGREEMENT_DB:
        print(f"model and transistors differ by more than {AGREEMENT_DB:.0f} dB", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("levels", nargs="?", help="transistor levels table with columns code and vdiff")
    parser.add_argument("folder", help="folder of the model run, as written by model/model_run.tcl")
    parser.add_argument("--compare", metavar="TABLE",
                        help="compare the record run with this transistor-level tone table instead")
    parser.add_argument("--levels", metavar="LEVELS",
                        help="with --compare, the transistor levels of the same draw, for both offsets")
    arguments = parser.parse_args()
    try:
        if arguments.compare:
            return compare(arguments.folder, arguments.compare, arguments.levels)
        if arguments.levels is None:
            raise InputError("give the transistor levels table")
        return figures(arguments.levels, arguments.folder)
    except InputError as message:
        print(f"Error: {message}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
