#!/usr/bin/env python3
"""Tests of scripts/sfdr.py on tones with known spectra."""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "sfdr.py")
SCRATCH = os.path.join(ROOT, "build", "tests", "sfdr")

PERIOD = 5e-9
SAMPLES = 256
CYCLES = 123
WARMUP = 8

passed = 0
failed = 0


def report(name, good, detail=""):
    global passed, failed
    if good:
        passed += 1
        print(f"ok   {name}")
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


def tone_codes():
    phase = 2 * np.pi * (CYCLES * np.arange(SAMPLES) + 0.5) / SAMPLES
    return np.floor(127.5 + 127.5 * np.sin(phase) + 0.5).astype(int)


def write_run(name, levels, codes):
    """A run as ngspice would write it: each level held from its conversion edge, with 20 ps
    edges, points spaced unevenly, and a clock whose falling edge k converts code k."""
    os.makedirs(SCRATCH, exist_ok=True)
    first_edge = 7.5e-9
    count = len(levels)
    times = [0.0]
    for k in range(count + 1):
        edge = first_edge + k * PERIOD
        times += [edge - 1.25e-9, edge - 10e-12, edge + 10e-12, edge + 0.3e-9, edge + 1.7e-9]
    time = np.array(sorted(set(times)))
    index = np.floor((time - first_edge + 10e-12) / PERIOD).astype(int)
    held = np.where(index < 0, levels[0], levels[np.clip(index, 0, count - 1)])
    before = np.where(index - 1 < 0, levels[0], levels[np.clip(index - 1, 0, count - 1)])
    ramp = np.clip((time - (first_edge + index * PERIOD) + 10e-12) / 20e-12, 0, 1)
    vdiff = before + (held - before) * ramp
    phase = np.mod(time - first_edge, PERIOD)
    clock = np.where((time >= first_edge - PERIOD / 2) & (phase >= PERIOD / 2), 1.8, 0.0)
    table = os.path.join(SCRATCH, name + ".dat")
    with open(table, "w") as handle:
        handle.write("time vdiff clk\n")
        for row in zip(time, vdiff, clock):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    listing = os.path.join(SCRATCH, name + ".codes")
    with open(listing, "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    return table, listing


def run(table, listing):
    result = subprocess.run([sys.executable, SCRIPT, table, listing], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def with_warmup(record):
    return np.concatenate((record[-WARMUP:], record))


def sinc_db(bin_a, bin_b):
    return 20 * np.log10(np.sinc(bin_a / SAMPLES) / np.sinc(bin_b / SAMPLES))


codes = tone_codes()

# ideal record: the code spectrum with the hold's sinc, computed apart from the script
spectrum = np.abs(np.fft.rfft(codes - 127.5)) * np.sinc(np.arange(SAMPLES // 2 + 1) / SAMPLES)
spectrum[1:] *= np.sqrt(2)
others = np.delete(spectrum, CYCLES)
known = 20 * np.log10(spectrum[CYCLES] / others.max())
table, listing = write_run("ideal", with_warmup(codes - 127.5), with_warmup(codes))
status, figures, error = run(table, listing)
report("ideal record reads its limit", status == 0 and abs(figures.get("sfdr_db", 0) - known) < 0.02,
       f"exit {status}, {figures}, expected {known:.3f} dB {error}")
report("ideal limit beside it", abs(figures.get("sfdr_ideal_db", 0) - known) < 0.02, f"{figures}")
report("tone frequency", abs(figures.get("tone_mhz", 0) - 96.094) < 0.001, f"{figures}")

# planted third harmonic (its alias at bin 113) and a low-frequency spur, larger one first and last
phase = 2 * np.pi * (CYCLES * np.arange(SAMPLES) + 0.5) / SAMPLES
for order, (third_db, low_db) in {"first": (-45.0, -50.0), "last": (-50.0, -45.0)}.items():
    samples = 127.5 * (np.sin(phase) + 10 ** (third_db / 20) * np.sin(3 * phase)
                       + 10 ** (low_db / 20) * np.sin(5 * 2 * np.pi * np.arange(SAMPLES) / SAMPLES))
    table, listing = write_run(f"third_{order}", with_warmup(samples), with_warmup(codes))
    status, figures, error = run(table, listing)
    spur, level = (113, third_db) if third_db > low_db else (5, low_db)
    expected = -level - sinc_db(spur, CYCLES)
    report(f"planted spur, larger {order}", status == 0 and abs(figures.get("sfdr_db", 0) - expected) < 0.02,
           f"exit {status}, {figures}, expected {expected:.3f} dB {error}")
    report(f"planted spur's frequency, larger {order}",
           abs(figures.get("spur_mhz", 0) - spur * 200 / SAMPLES) < 0.001, f"{figures}")

# inputs that must be refused
def refused(name, table, listing, pattern):
    status, figures, error = run(table, listing)
    report(name, status != 0 and pattern in error and not figures, f"exit {status}, '{error.strip()}'")


table, listing = write_run("good", with_warmup(codes - 127.5), with_warmup(codes))
refused("missing table", os.path.join(SCRATCH, "no_such.dat"), listing, "no table")
refused("missing code list", table, os.path.join(SCRATCH, "no_such.codes"), "no code list")
refused("garbled number", os.path.join(HERE, "cases", "garbled.dat"), listing, "not a row of numbers")
refused("short row", os.path.join(HERE, "cases", "short_row.dat"), listing, "values for")
refused("header only", os.path.join(HERE, "cases", "header_only.dat"), listing, "no data")
refused("code out of range", table, os.path.join(HERE, "cases", "bad.codes"), "not a code")
refused("run cut before the record ends", *write_run("cut", with_warmup(codes - 127.5)[:-3], with_warmup(codes)),
        "conversion edges")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
