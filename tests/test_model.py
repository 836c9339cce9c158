#!/usr/bin/env python3
"""Tests of the real-number model, its runner and its figures, on runs with known answers."""

import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
BINARY = os.path.join(ROOT, "build", "model", "gyra_model_tb")
RUNNER = os.path.join(ROOT, "model", "model_run.tcl")
FIGURES = os.path.join(ROOT, "model", "model_figures.py")
IDEAL = os.path.join(ROOT, "model", "model_ideal.tcl")
SCRATCH = os.path.join(ROOT, "build", "tests", "model")

LSB_CURRENT = 4e-3 / 255
LEVEL_CODES = [round(255 * k / 31) for k in range(32)]

passed = 0
failed = 0
missed = 0

# listed misses: cases that fail for a known reason, printed and kept, without failing the run
# The relation counts N equal cells that each switch once per code step. In 4-4 segmentation the
# binary cells also toggle at every carry, so the full 8-bit tone reads about 3 dB above it.
LISTED_MISSES = {
    "zone-3 relation, 8-bit tone, HD3 within 1 dB":
        "the relation assumes thermometer switching, and the binary cells toggle at every carry",
}


def report(name, good, detail=""):
    global passed, failed, missed
    if good:
        passed += 1
        print(f"ok   {name}" + (" (listed miss, now passes)" if name in LISTED_MISSES else ""))
    elif name in LISTED_MISSES:
        missed += 1
        print(f"MISS {name}: {detail} ({LISTED_MISSES[name]})")
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


def weight(cell):
    return 1 << cell if cell < 4 else 16


def write_parameters(name, cells=None, waves=(), **scalars):
    """A parameter file of ideal 4 mA cells, with some fields of some cells replaced."""
    settings = {"rng": 1, "vdda": 1.8, "rload": 50, "cload": 2e-12, "cout": 0, "step": 5e-12}
    settings.update(scalars)
    lines = ["gyra_model_parameters 2"] + [f"{key} {value}" for key, value in settings.items()]
    for cell in range(19):
        fields = {"current": weight(cell) * LSB_CURRENT, "delay_rise": 0.0, "delay_fall": 0.0, "g_on": 0.0, "c_on": 0.0,
                  "g_off": 0.0, "c_off": 0.0, "c_sw": 0.0}
        fields.update((cells or {}).get(cell, {}))
        lines.append(f"cell {cell} {weight(cell)} " + " ".join(f"{value:.12e}" for value in fields.values()))
    lines += list(waves)
    path = os.path.join(SCRATCH, name + ".par")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(name, parameters, codes, period_ps=5000, row_ps=50):
    """One run of the compiled model; the table's columns, or None when the run failed."""
    listing = os.path.join(SCRATCH, name + ".codes")
    with open(listing, "w") as handle:
        handle.write("\n".join(str(code) for code in codes) + "\n")
    table = os.path.join(SCRATCH, name + ".dat")
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run([BINARY, f"+params={parameters}", f"+codes={listing}", f"+out={table}",
                             f"+period_ps={period_ps}", f"+row_ps={row_ps}"], capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    data = np.loadtxt(table, skiprows=1)
    columns = ["time", "vdiff", "clk", "v_outp", "v_outn"]
    return {column: data[:, index] for index, column in enumerate(columns)}, result.stdout


def figures_of(command):
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_levels(name, offsets=None):
    """Ideal 4 mA levels of the 32 codes, with offsets in LSB at some codes."""
    path = os.path.join(SCRATCH, name + ".dat")
    with open(path, "w") as handle:
        handle.write("code vdiff\n")
        for code in LEVEL_CODES:
            extra = (offsets or {}).get(code, 0.0)
            handle.write(f"{code} {100 * LSB_CURRENT * (code - 127.5 + extra):.12e}\n")
    return path


def tone_codes(samples, cycles, phase):
    phases = 2 * np.pi * (cycles * np.arange(samples) + phase) / samples
    exact = 127.5 + 127.5 * np.sin(phases)
    return np.floor(exact + 0.5).astype(int), exact


def before(table, column, time):
    return np.interp(time, table["time"], table[column])


if not os.path.isfile(BINARY):
    print(f"FAIL no compiled model {BINARY}: run make model first")
    sys.exit(1)
shutil.rmtree(SCRATCH, ignore_errors=True)
os.makedirs(SCRATCH)

# ideal 8-bit model through the runner: levels, the 1024-sample tone and the make-tone record
ideal = os.path.join(SCRATCH, "ideal_1.par")
subprocess.run(["tclsh", IDEAL, "1", ideal], check=True)
ideal_levels = write_levels("levels_ideal")
ideal_run = os.path.join(SCRATCH, "run_ideal")
status, figures, error = figures_of(["tclsh", RUNNER, ideal, ideal_levels, ideal_run])
report("ideal model reads the 62.4 dBc limit of the tone", status == 0 and abs(figures.get("sfdr_db", 0) - 62.4) <= 0.1,
       f"exit {status}, {figures} {error}")
report("ideal model reads the 60.08 dBc limit of the make-tone record",
       status == 0 and abs(figures.get("sfdr_tone_db", 0) - 60.08) <= 0.1, f"{figures}")
report("ideal model matches ideal levels", status == 0 and figures.get("model_err_lsb", 1) < 0.001, f"{figures}")

# 1 mA range of the ideal file: full scale is 2 x 50 ohm x 1 mA
ideal_0 = os.path.join(SCRATCH, "ideal_0.par")
subprocess.run(["tclsh", IDEAL, "0", ideal_0], check=True)
table, log = simulate("range_0", ideal_0, [0, 0, 255, 255])
if table is None:
    report("ideal 1 mA full scale", False, log)
else:
    swing = before(table, "vdiff", 19.5e-9) - before(table, "vdiff", 9.5e-9)
    report("ideal 1 mA full scale", abs(swing - 0.1) < 1e-9, f"swing {swing} V")

# worst level error, the larger one at the first code and at the last
for order, offsets in {"first": {0: -0.5, 255: 0.3}, "last": {0: -0.3, 255: 0.5}}.items():
    levels = write_levels(f"levels_{order}", offsets)
    lsb = 100 * LSB_CURRENT * (255 + offsets[255] - offsets[0]) / 255
    expected = max(abs(value) for value in offsets.values()) * 100 * LSB_CURRENT / lsb
    worst_code = 0 if order == "first" else 255
    status, figures, error = figures_of([sys.executable, FIGURES, levels, ideal_run])
    report(f"worst level error, larger {order}",
           status == 0 and abs(figures.get("model_err_lsb", 0) - expected) < 1e-3
           and figures.get("model_err_code") == worst_code, f"exit {status}, {figures}, expected {expected:.4f} {error}")

# planted third harmonic at -60 dBc on the held output, unquantized
# The samples carry the alias of the third harmonic (bin 437) scaled by the ratio of the hold's sinc
# at the tone and at the alias, so that the held output carries it at exactly -60 dBc.
planted_run = os.path.join(SCRATCH, "run_planted")
shutil.copytree(ideal_run, planted_run)
phases = 2 * np.pi * (487 * np.arange(1024) + 0.005) / 1024
third = 1e-3 * np.sinc(487 / 1024) / np.sinc(437 / 1024)
samples = 0.2 * (np.sin(phases) + third * np.sin(3 * phases))
samples = np.concatenate((samples[-16:], samples))
period = 5e-9
rows = (np.arange(int((len(samples) + 1.5) * 100)) + 0.5) * 50e-12
index = np.floor(rows / period).astype(int) - 1
held = np.where(index < 0, samples[0], samples[np.clip(index, 0, len(samples) - 1)])
clock = (np.floor(rows / (period / 2)).astype(int) % 2).astype(float)
np.savetxt(os.path.join(planted_run, "tone.dat"), np.column_stack((rows, held, clock)), header="time vdiff clk",
           comments="", fmt="%.12e")
status, figures, error = figures_of([sys.executable, FIGURES, ideal_levels, planted_run])
report("planted third harmonic at -60 dBc reads 60.0 dBc", status == 0 and abs(figures.get("sfdr_db", 0) - 60.0) <= 0.2,
       f"exit {status}, {figures} {error}")
report("planted third harmonic at its alias", abs(figures.get("sfdr_spur_mhz", 0) - 437 * 200 / 1024) < 0.01, f"{figures}")

# offset figure: the planted tone moved up by 0.25 LSB of the ideal 4 mA levels
shifted_run = os.path.join(SCRATCH, "run_shifted")
shutil.copytree(planted_run, shifted_run)
tone = np.loadtxt(os.path.join(shifted_run, "tone.dat"), skiprows=1)
offset_before = figures.get("offset_lsb", np.nan)
tone[:, 1] += 0.25 * 100 * LSB_CURRENT
np.savetxt(os.path.join(shifted_run, "tone.dat"), tone, header="time vdiff clk", comments="", fmt="%.12e")
status, figures, error = figures_of([sys.executable, FIGURES, ideal_levels, shifted_run])
report("offset of a tone moved by 0.25 LSB", status == 0 and abs(figures.get("offset_lsb", 0) - offset_before - 0.25) < 1e-4,
       f"exit {status}, offset {figures.get('offset_lsb')} against {offset_before} before {error}")

# toggle charge: one cell between outputs held still by a 1 F load
# Cell 0 joins IOUTP at the fall after code 1 is registered and leaves it three periods later. The
# output it joins takes in C_SW times the voltage of the output it left minus its own, and the output
# it left takes in nothing.
c_switch = 1e-6
parameters = write_parameters("toggle", {0: {"c_sw": c_switch}}, cload=1.0)
table, log = simulate("toggle", parameters, [0, 0, 0, 1, 1, 1, 0, 0, 0])
if table is None:
    report("toggle charge", False, log)
else:
    on, off = 20e-9, 35e-9
    for name, time, joined, left in (("cell joins IOUTP", on, "v_outp", "v_outn"),
                                     ("cell joins IOUTN", off, "v_outn", "v_outp")):
        start_joined = before(table, joined, time - 1e-9)
        start_left = before(table, left, time - 1e-9)
        expected = c_switch * (start_left - start_joined) / 1.0
        moved = before(table, joined, time + 1e-9) - start_joined
        still = before(table, left, time + 1e-9) - start_left
        report(f"toggle charge, {name}", abs(moved - expected) < 1e-3 * abs(expected) and abs(still) < 1e-3 * abs(expected),
               f"joined output moved {moved:.6e} V, expected {expected:.6e} V, left output moved {still:.3e} V")

# recorded switching current: a 1 mA pulse into IOUTP and -2 mA into IOUTN for 1 ns after the fall
# Cell 4 carries no current of its own here, so only its record moves the outputs.
pulse = " ".join(["1e-3"] * 101)
negative = " ".join(["-2e-3"] * 101)
parameters = write_parameters("wave", {4: {"current": 0.0}}, cload=1e-6,
                              waves=[f"wave 4 rise p 1e-11 {pulse}", f"wave 4 rise n 1e-11 {negative}"])
table, log = simulate("wave", parameters, [0, 0, 16, 16, 0, 0])
if table is None:
    report("switching current", False, log)
else:
    moved_p = before(table, "v_outp", 17e-9) - before(table, "v_outp", 14e-9)
    moved_n = before(table, "v_outn", 17e-9) - before(table, "v_outn", 14e-9)
    idle = before(table, "vdiff", 32e-9) - before(table, "vdiff", 24e-9)
    report("switching current into IOUTP", abs(moved_p + 1e-12 / 1e-6) < 1e-9, f"moved {moved_p:.6e} V, expected -1e-6 V")
    report("switching current into IOUTN", abs(moved_n - 2e-12 / 1e-6) < 2e-9, f"moved {moved_n:.6e} V, expected 2e-6 V")
    report("no record for the falling edge", abs(idle) < 1e-8, f"moved {idle:.3e} V")

# rise/fall asymmetry: one unary cell that turns on later than it turns off
# Each of its on/off pairs gives IOUTP I (D_RISE - D_FALL) less charge, so the 1024-sample tone's mean
# output moves by that times its pairs in the record, over the record and the LSB current. Cell 4 (t0)
# and cell 11 (t7) switch a different number of times, which catches a cell taken for another.
ideal_offset = None
status, figures, error = figures_of(["tclsh", RUNNER, ideal, ideal_levels, os.path.join(SCRATCH, "run_offset_ideal")])
ideal_offset = figures.get("offset_lsb")
report("ideal tone has no offset", status == 0 and ideal_offset is not None and abs(ideal_offset) < 2e-3,
       f"exit {status}, offset {ideal_offset} {error}")
tone, _ = tone_codes(1024, 487, 0.005)
record = np.concatenate((tone[-1:], tone))
for cell, rise, fall in ((11, 600e-12, 500e-12), (4, 400e-12, 550e-12)):
    on = record // 16 > cell - 4
    pairs = np.count_nonzero(on[1:] & ~on[:-1])
    expected = 16 * (fall - rise) * pairs / (1024 * 5e-9)
    parameters = write_parameters(f"asymmetry_{cell}", {cell: {"delay_rise": rise, "delay_fall": fall}})
    status, figures, error = figures_of(["tclsh", RUNNER, parameters, ideal_levels, os.path.join(SCRATCH, f"run_asymmetry_{cell}")])
    moved = figures.get("offset_lsb", np.nan) - (ideal_offset if ideal_offset is not None else np.nan)
    report(f"cell {cell} rising {(rise - fall) * 1e12:+.0f} ps after it falls moves the tone by {expected:+.4f} LSB",
           status == 0 and abs(moved - expected) < 0.02 * abs(expected), f"exit {status}, moved {moved:+.5f} LSB {error}")

# delay: cell 0 switches 1.234 ns after its fall, so IOUTP crosses the middle of its step tau ln 2 later
# The model's output changes at its own 5 ps steps, which the 2 ps rows read up to one step late.
parameters = write_parameters("delay", {0: {"delay_rise": 1.234e-9, "delay_fall": 1.234e-9}})
table, log = simulate("delay", parameters, [0, 0, 1, 1], row_ps=2)
if table is None:
    report("cell delay", False, log)
else:
    middle = 1.8 - 0.5 * 50 * LSB_CURRENT
    after = np.nonzero((table["time"] > 15e-9) & (table["v_outp"] < middle))[0][0]
    crossing = np.interp(middle, table["v_outp"][after - 1:after + 1][::-1], table["time"][after - 1:after + 1][::-1])
    expected = 15e-9 + 1.234e-9 + 50 * 2e-12 * np.log(2)
    report("cell delay", abs(crossing - expected) < 5e-12,
           f"midpoint at {crossing * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")

# admittance: cell 4 presents 20 mS to the output it is steered to and 10 mS to the other
parameters = write_parameters("admittance", {4: {"g_on": 0.02, "g_off": 0.01}})
table, log = simulate("admittance", parameters, [0, 0, 16, 16])
if table is None:
    report("cell admittance", False, log)
else:
    drop_p = 1.8 - before(table, "v_outp", 19.5e-9)
    drop_n = 1.8 - before(table, "v_outn", 19.5e-9)
    expected_p = 16 * LSB_CURRENT / (1 / 50 + 0.02)
    expected_n = 239 * LSB_CURRENT / (1 / 50 + 0.01)
    report("cell admittance, steered side", abs(drop_p - expected_p) < 1e-9, f"drop {drop_p:.6e} V, expected {expected_p:.6e} V")
    report("cell admittance, other side", abs(drop_n - expected_n) < 1e-9, f"drop {drop_n:.6e} V, expected {expected_n:.6e} V")

# zone-3 relation: third harmonic of the switch charge against the 130-nm DAC paper, section II-D, eq. 13
# HD3 = Z_L N / (8 Z_cell) holds for N equal cells switched one code step at a time, in continuous
# time. The tones of 31 cycles in 1024 samples (94.6 MHz) therefore run at 3.125 GS/s, where the steps
# are small, and every cell gets the switch charge of 40 kohm per 16 LSB at that frequency (about
# -52 dBc). The harmonic is the difference of the bins with and without the charge, so the
# quantization spur in the same bin drops out. The first tone holds codes on multiples of 16, so the
# binary cells stay put and the 15 unary cells form the thermometer DAC of the relation (N = 15). The
# second is the full 8-bit tone, compared with N = 255/16.
period_ps, row_ps, cycles = 320, 20, 31
frequency = cycles / 1024 / (period_ps * 1e-12)
impedance = 40e3
unary = 1 / (2 * np.pi * frequency * impedance)
phases = 2 * np.pi * (cycles * np.arange(1024) + 0.4) / 1024
tones = (("unary cells alone", 7.5 + 7.5 * np.sin(phases), 16, 15),
         ("8-bit tone", 127.5 + 127.5 * np.sin(phases), 1, 255 / 16))
for label, exact, scale, units in tones:
    ties = np.abs(exact - np.floor(exact) - 0.5).min()
    codes = scale * np.floor(exact + 0.5).astype(int)
    codes = np.concatenate((codes[-16:], codes))
    spectra = {}
    for name, c_switch in (("without", 0.0), ("with", unary)):
        parameters = write_parameters(f"zone3_{name}", {cell: {"c_sw": c_switch * weight(cell) / 16} for cell in range(19)})
        table, log = simulate(f"zone3_{name}", parameters, codes, period_ps=period_ps, row_ps=row_ps)
        if table is None:
            break
        start = 17 * period_ps * 1e-12
        window = (table["time"] > start) & (table["time"] < start + 1024 * period_ps * 1e-12)
        spectra[name] = np.fft.rfft(table["vdiff"][window])
    if len(spectra) != 2:
        report(f"zone-3 relation, {label}", False, log)
        continue
    measured = np.abs(spectra["with"][3 * cycles] - spectra["without"][3 * cycles]) / np.abs(spectra["with"][cycles])
    expected = 50 * units / (8 * impedance)
    report(f"zone-3 relation, {label}, HD3 within 1 dB", ties > 1e-3 and abs(20 * np.log10(measured / expected)) <= 1.0,
           f"HD3 {20 * np.log10(measured):.2f} dBc against {20 * np.log10(expected):.2f} dBc")
    print(f"     HD3 {20 * np.log10(measured):.2f} dBc, relation {20 * np.log10(expected):.2f} dBc")

# the same model under Icarus, which the logic bench uses, on a run with every mechanism
# Both simulators run the same arithmetic, so the tables agree to the last printed digit or so.
icarus = os.path.join(SCRATCH, "icarus.vvp")
sources = [os.path.join(ROOT, "model", "gyra_model_pkg.sv"), os.path.join(ROOT, "model", "gyra_model_tb.sv"), os.path.join(ROOT, "model", "gyra_model.sv"),
           os.path.join(ROOT, "rtl", "gyra_dec.sv")]
compiled = subprocess.run(["iverilog", "-g2012", "-o", icarus] + sources, capture_output=True, text=True)
wave = " ".join(f"{1e-4 * np.sin(index / 10):.6e}" for index in range(200))
cells = {cell: {"delay_rise": 4e-10 + cell * 1e-12, "delay_fall": 4.1e-10 - cell * 1e-12, "g_on": 5e-6, "c_on": 20e-15, "g_off": 1e-7, "c_off": 5e-15,
                "c_sw": 2e-15 * weight(cell) / 16} for cell in range(19)}
parameters = write_parameters("mechanisms", cells, cout=0.3e-12, waves=[f"wave 5 rise p 2e-12 {wave}"])
codes = [0, 255, 0, 17, 16, 15, 128, 127, 240, 3]
table, log = simulate("mechanisms", parameters, codes)
listing = os.path.join(SCRATCH, "mechanisms.codes")
icarus_table = os.path.join(SCRATCH, "mechanisms_icarus.dat")
result = subprocess.run(["vvp", "-n", icarus, f"+params={parameters}", f"+codes={listing}", f"+out={icarus_table}"],
                        capture_output=True, text=True) if compiled.returncode == 0 else compiled
if table is None or result.returncode != 0:
    report("Icarus and Verilator agree", False, log + result.stdout + result.stderr)
else:
    other = np.loadtxt(icarus_table, skiprows=1)
    same_shape = other.shape == (len(table["time"]), 5)
    largest = np.abs(other[:, 1] - table["vdiff"]).max() if same_shape else np.inf
    report("Icarus and Verilator agree", same_shape and largest < 1e-9, f"largest vdiff difference {largest:.3e} V")

# comparison with a transistor-level tone
status, figures, error = figures_of([sys.executable, FIGURES, ideal_run, "--compare", os.path.join(ideal_run, "record.dat")])
report("comparison with itself", status == 0 and figures.get("difference_db") == 0.0, f"exit {status}, {figures} {error}")
record = np.loadtxt(os.path.join(ideal_run, "record.dat"), skiprows=1)
record[:, 1] += 10 ** (-50 / 20) * 0.2 * np.sin(2 * np.pi * 35e6 * record[:, 0])
spurred = os.path.join(SCRATCH, "record_spur.dat")
np.savetxt(spurred, record[:, :3], header="time vdiff clk", comments="", fmt="%.12e")
status, figures, error = figures_of([sys.executable, FIGURES, ideal_run, "--compare", spurred])
report("comparison more than 3 dB apart fails", status != 0 and figures.get("difference_db", 0) > 3,
       f"exit {status}, {figures}")
status, figures, error = figures_of([sys.executable, FIGURES, ideal_run, "--compare", os.path.join(SCRATCH, "no_tone.dat")])
report("comparison without a transistor tone fails", status != 0 and "no table" in error, f"exit {status}, '{error.strip()}'")


# inputs that must be refused
def refused(name, command, pattern):
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    report(name, result.returncode != 0 and pattern in output and "sfdr_db" not in result.stdout,
           f"exit {result.returncode}, '{output.strip()[-300:]}'")


codes = os.path.join(SCRATCH, "range_0.codes")
table = os.path.join(SCRATCH, "refused.dat")
for case, pattern in (("model_no_header", "first line"), ("model_missing_cell", "cell 7 is missing"),
                      ("model_repeated_cell", "cell 3 is given twice"), ("model_short_cell", "11 fields"),
                      ("model_garbled_number", "not a number"), ("model_unknown_line", "unknown line"),
                      ("model_missing_step", "'step' is missing"), ("model_bad_wave", "neither rise nor fall"),
                      ("model_old_format", "first line"), ("model_garbled_fall", "DELAY_FALL '7.1e-10x' is not a number"),
                      ("model_negative_delay", "cell 9 has a negative delay")):
    refused(f"parameter file: {case[6:].replace('_', ' ')}",
            [BINARY, f"+params={os.path.join(CASES, case + '.par')}", f"+codes={codes}", f"+out={table}"], pattern)
refused("no parameter file given", [BINARY, f"+codes={codes}", f"+out={table}"], "+params")
refused("runner without its parameter file", ["tclsh", RUNNER, os.path.join(SCRATCH, "no_such.par"), ideal_levels,
                                               os.path.join(SCRATCH, "run_refused")], "no parameter file")
refused("runner without its levels file", ["tclsh", RUNNER, ideal, os.path.join(SCRATCH, "no_such.dat"),
                                           os.path.join(SCRATCH, "run_refused")], "no levels file")
refused("garbled levels file", [sys.executable, FIGURES, os.path.join(CASES, "model_levels_garbled.dat"), ideal_run],
        "not a row of numbers")
refused("levels file short of a code", [sys.executable, FIGURES, os.path.join(CASES, "model_levels_short.dat"), ideal_run],
        "32 codes")

print(f"{passed} passed, {failed} failed, {missed} listed misses")
sys.exit(1 if failed else 0)
