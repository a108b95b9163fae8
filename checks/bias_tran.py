#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_tran.py - kag_bias wake time, XR ripple and predicted wake
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import post  # noqa: E402

SIZING = os.path.join(ROOT, "sizing", "kag_bias.tcl")
CURRENTS_FILE = "bias_tran_i.txt"
VOLTAGES_FILE = "bias_tran_v.txt"

# bench timing, ns
EDGE = 20.5
STOP = 800.0
PERIOD = 20.0
WINDOW = 2 * PERIOD
WINDOW_POINTS = 8

# bands and dead limits
CURRENT_BAND = 0.02
VOLTAGE_BAND_MV = 2.0
DEAD_UA = 1.0
DEAD_FRACTION = 0.5

# output, op final, record column
CURRENTS = (
    ("ib",   "ib_ua",   "i(vmib)"),
    ("ibt1", "ibt1_ua", "i(vmibt1)"),
    ("ibt2", "ibt2_ua", "i(vmibt2)"),
    ("cb1",  "cb1_ua",  "i(vmcb1)"),
    ("cb2",  "cb2_ua",  "i(vmcb2)"),
)
VOLTAGES = (
    ("xr", "xr_offset_mv", "v(xr)"),
    ("vr", "vr_offset_mv", "v(vr)"),
)
SUPPLY = "i(vmdd)"
REFERENCE = "v(vref)"
FINALS = tuple(final for _, final, _ in CURRENTS + VOLTAGES)

PREDICTION = re.compile(r"^(t_bias_pred_ns)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_finals(path):
    return post.read_named(path, FINALS)


# Columns by the header that wrdata writes with wr_vecnames. Lines opening
# with # are skipped, so that test records can say where they came from.
def read_record(path, columns):
    lines = [(where, text) for where, text in post.read_lines(path) if text and not text.startswith("#")]
    if not lines:
        raise post.Unusable(f"{path}: empty")

    where, text = lines[0]
    names = text.split()
    if names[0] != "time":
        raise post.Unusable(f"{where}: no header line 'time ...': {text!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise post.Unusable(f"{where}: column {', '.join(repeated)} twice")
    missing = [name for name in columns if name not in names]
    if missing:
        raise post.Unusable(f"{path}: no column {', '.join(missing)}")

    record = {name: [] for name in names}
    for where, text in lines[1:]:
        fields = text.split()
        if len(fields) != len(names):
            raise post.Unusable(f"{where}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise post.Unusable(f"{where}: not a number: {field!r}")
            if not math.isfinite(value):
                raise post.Unusable(f"{where}: not a finite number: {field!r}")
            record[name].append(value)
        times = record["time"]
        if len(times) > 1 and times[-1] <= times[-2]:
            raise post.Unusable(f"{where}: time does not rise: {fields[0]}")

    if len(record["time"]) < 2:
        raise post.Unusable(f"{path}: {len(record['time'])} rows")
    return record


def read_transient(folder, stop):
    currents = read_record(os.path.join(folder, CURRENTS_FILE),
                           [column for _, _, column in CURRENTS] + [SUPPLY])
    voltages = read_record(os.path.join(folder, VOLTAGES_FILE),
                           [column for _, _, column in VOLTAGES] + [REFERENCE])
    if currents["time"] != voltages["time"]:
        raise post.Unusable(f"{CURRENTS_FILE} and {VOLTAGES_FILE} differ in their time column")

    # ns from here on
    times = [1e9 * time for time in currents["time"]]
    if times[0] > EDGE:
        raise post.Unusable(f"record starts at {times[0]:g} ns, after PD's edge at {EDGE:g} ns")
    if times[-1] < stop - 1e-3:
        raise post.Unusable(f"record ends at {times[-1]:g} ns, short of the bench's {stop:g} ns")
    window = sum(1 for time in times if time >= times[-1] - WINDOW)
    if window < WINDOW_POINTS:
        raise post.Unusable(f"{window} points in the last {WINDOW:g} ns, fewer than {WINDOW_POINTS}")

    record = dict(currents)
    record.update(voltages)
    record["time"] = times
    return record


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def check_alive(finals, record):
    low = [f"{name} {finals[final]:g} uA" for name, final, _ in CURRENTS if finals[final] < DEAD_UA]
    if low:
        raise post.Refused(f"dead reference: op current below {DEAD_UA:g} uA ({', '.join(low)})")

    ended = [f"{name} {1e6 * record[column][-1]:g} uA of {finals[final]:g}"
             for name, final, column in CURRENTS
             if 1e6 * record[column][-1] < DEAD_FRACTION * finals[final]]
    if ended:
        raise post.Refused(f"dead reference: current at the end below half its op final ({', '.join(ended)})")

    supply = [1e6 * value for value in record[SUPPLY]]
    if max(supply) - supply[0] < DEAD_UA:
        raise post.Refused(f"dead reference: supply current never rises {DEAD_UA:g} uA "
                           f"above its PD-high {supply[0]:g} uA")


# Deviation from the op final and its band, per output. XR and VR are taken
# against the VREF pin, as their op finals are.
def deviations(finals, record):
    traces = {}
    for name, final, column in CURRENTS:
        traces[name] = ([1e6 * value - finals[final] for value in record[column]],
                        CURRENT_BAND * finals[final])
    for name, final, column in VOLTAGES:
        traces[name] = ([1e3 * (value - reference) - finals[final]
                         for value, reference in zip(record[column], record[REFERENCE])],
                        VOLTAGE_BAND_MV)
    return traces


# band edge crossing between rows index and index + 1
def crossing(times, deviation, band, index):
    before, after = deviation[index], deviation[index + 1]
    edge = band if before > 0 else -band
    return times[index] + (before - edge) / (before - after) * (times[index + 1] - times[index])


# last time any output leaves its band, and that output
def settle(times, traces):
    for index in range(len(times) - 1, -1, -1):
        outside = [name for name, (deviation, band) in traces.items() if abs(deviation[index]) > band]
        if outside:
            break
    else:
        raise post.Refused(f"every output is inside its band before PD's edge at {EDGE:g} ns, "
                           "so PD high does not switch the reference off")

    if index == len(times) - 1:
        raise post.Refused(f"never settles: {', '.join(outside)} outside the band at the record's "
                           f"end, {times[-1]:g} ns")
    last = max((crossing(times, *traces[name], index), name) for name in outside)
    if last[0] <= EDGE:
        raise post.Refused(f"every output is inside its band before PD's edge at {EDGE:g} ns, "
                           "so PD high does not switch the reference off")
    if last[0] > times[-1] - WINDOW:
        raise post.Refused(f"never settles within the record: {last[1]} enters its band only at "
                           f"{last[0]:g} ns, inside the last {WINDOW:g} ns")
    return last


def ripple_mv(record):
    times = record["time"]
    window = [value for time, value in zip(times, record["v(xr)"]) if time >= times[-1] - WINDOW]
    return 1e3 * (max(window) - min(window)) / 2


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# The run folder's cells.spice is the netlist that the run simulated, so
# its wiring capacitors go into the prediction (none on a schematic).
def predict(script, folder, passives=None):
    shown = os.path.relpath(script, ROOT) if script.startswith(ROOT + os.sep) else script
    if not os.path.isfile(script):
        raise post.Unusable(f"no {shown}, so no wake prediction (--predicted NS gives one)")

    settings = []
    for option, variable in (("--corner", "SIGNOFF_PROCESS"), ("--temp", "SIGNOFF_TEMP"),
                             ("--vdd", "SIGNOFF_VDD")):
        value = os.environ.get(variable, "")
        if not value:
            raise post.Unusable(f"{variable} is not set, so {shown} cannot predict the wake")
        settings += [option, value]

    if passives:
        settings += ["--passives", passives]
    cells = os.path.join(folder, "cells.spice")
    if os.path.isfile(cells):
        settings += ["--wiring", os.path.abspath(cells)]

    command = ["tclsh", script, "--wake"] + settings
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise post.Unusable(f"{shown} --wake did not run: {error}")
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise post.Unusable(f"{shown} --wake exited {result.returncode}: "
                            f"{message[-1] if message else 'no message'}")

    lines = result.stdout.strip().splitlines()
    if not lines:
        raise post.Unusable(f"{shown} --wake printed nothing, expected 't_bias_pred_ns = value'")
    _, value = post.figure(f"{shown} --wake, last line", lines[-1].strip(), PREDICTION,
                           "t_bias_pred_ns", "time", positive=True)
    return value


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/bias_tran.py")
    parser.add_argument("--predicted", type=float, metavar="NS")
    parser.add_argument("--sizing", default=SIZING, metavar="SCRIPT")
    parser.add_argument("--stop", type=float, default=STOP, metavar="NS")
    parser.add_argument("--passives", metavar="SIDE")
    parser.add_argument("folder", nargs="?")
    options = parser.parse_args(arguments)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bias_tran: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if options.predicted is not None and not (math.isfinite(options.predicted) and options.predicted > 0):
        print(f"bias_tran: --predicted {options.predicted!r} is not a positive time", file=sys.stderr)
        return 2

    try:
        finals = read_finals(os.path.join(folder, "run.log"))
        record = read_transient(folder, options.stop)
        check_alive(finals, record)
        last, name = settle(record["time"], deviations(finals, record))
        ripple = ripple_mv(record)
        predicted = options.predicted if options.predicted is not None else predict(options.sizing, folder, options.passives)
    # A refused run prints no wake figure, so its rows have no value, but
    # exits 0: a failing post voids the whole run, and the deck's own
    # alive_pct must still reach its row to fail there.
    except post.Refused as error:
        print(f"bias_tran: refused: {error}", file=sys.stderr)
        return 0
    except post.Unusable as error:
        print(f"bias_tran: cannot check: {error}", file=sys.stderr)
        return 2

    t_bias = last - EDGE
    print(f"bias_tran: {name} settles last", file=sys.stderr)
    print(f"t_bias_ns = {t_bias:.5g}")
    print(f"xr_ripple_mv = {ripple:.4g}")
    print(f"t_bias_pred_ns = {predicted:.5g}")
    print(f"wake_err_pct = {100 * (predicted - t_bias) / t_bias:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
