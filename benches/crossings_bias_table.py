#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_bias_table.py - kag_bias figures and misses per crossing
# ------------------------------------------------------------------------------

import math
import sys

# row, figure, low and high limit
ROWS = (
    ("t_bias",    "t_bias_ns",     None,  200),
    ("wake_err",  "wake_err_pct",  -25,   25),
    ("xr_offset", "xr_offset_mv",  -5,    5),
    ("vr_offset", "vr_offset_mv",  -5,    5),
    ("xr_ripple", "xr_ripple_mv",  None,  1),
    ("ib",        "ib_ua",         6,     16.5),
    ("ibt1",      "ibt1_ua",       6,     16.5),
    ("ibt2",      "ibt2_ua",       6,     16.5),
    ("cb1",       "cb1_ua",        7,     14),
    ("cb2",       "cb2_ua",        7,     14),
    ("bias_idd",  "idd_ua",        None,  250),
    ("bias_ipd",  "ipd_na",        None,  2000),
)

# heading, figure, decimals (None for three significant digits)
COLUMNS = (
    ("ib (µA)",            "ib_ua",          2),
    ("ibt1 (µA)",          "ibt1_ua",        2),
    ("cb1 (µA)",           "cb1_ua",         2),
    ("xr_offset (mV)",     "xr_offset_mv",   2),
    ("xr_ripple (mV)",     "xr_ripple_mv",   3),
    ("idd (µA)",           "idd_ua",         1),
    ("ipd (nA)",           "ipd_na",         None),
    ("t_bias (ns)",        "t_bias_ns",      1),
    ("t_bias_pred (ns)",   "t_bias_pred_ns", 1),
    ("wake_err (%)",       "wake_err_pct",   1),
)

PASSIVES = {"nom": "nominal"}


class Unusable(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Lines are "CROSSING FIGURE VALUE", or "CROSSING says TEXT" for a line the
# check wrote to stderr.
def read_figures(lines):
    crossings = {}
    order = []
    for number, line in enumerate(lines, 1):
        fields = line.split(None, 2)
        if not fields:
            continue
        if len(fields) != 3:
            raise Unusable(f"line {number}: expected 'crossing figure value': {line.strip()!r}")
        name, figure, text = fields
        if name not in crossings:
            crossings[name] = {"says": []}
            order.append(name)
        if figure == "says":
            crossings[name]["says"].append(text.strip())
            continue
        try:
            value = float(text)
        except ValueError:
            raise Unusable(f"line {number}: not a number: {line.strip()!r}")
        if not math.isfinite(value):
            raise Unusable(f"line {number}: not a finite number: {line.strip()!r}")
        if figure in crossings[name]:
            raise Unusable(f"line {number}: {figure} of {name} given twice")
        crossings[name][figure] = value
    if not order:
        raise Unusable("no crossings")
    return [(name, crossings[name]) for name in order]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def label(name):
    process, temp, vdd, passives = name.split("_")
    return f"{process}, {temp.replace('-', '−')}, {vdd}, {PASSIVES.get(passives, passives)}"


def shown(value, decimals):
    if value is None:
        return "—"
    if decimals is None:
        decimals = max(0, 2 - math.floor(math.log10(abs(value)))) if value else 0
    text = f"{value:.{decimals}f}"
    return text.replace("-", "−")


# Rows missed by a figure outside its limits, then the check's message
# when it printed no figure.
def misses(figures):
    missed = []
    for row, figure, low, high in ROWS:
        value = figures.get(figure)
        if value is None:
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(row)
    if figures.get("ngspice_exit", 0) != 0:
        missed.append(f"ngspice exited {figures['ngspice_exit']:.0f}")
    if figures.get("check_exit", 0) != 0:
        message = figures["says"][-1] if figures["says"] else "no message"
        missed.append(f"no wake figure ({message})")
    return ", ".join(missed) if missed else "none"


def main(arguments):
    if len(arguments) != 1:
        print("usage: crossings_bias_table.py FIGURES", file=sys.stderr)
        return 2
    try:
        with open(arguments[0], encoding="utf-8") as handle:
            crossings = read_figures(handle.read().splitlines())
        rows = [(label(name), figures) for name, figures in crossings]
    except (OSError, Unusable) as error:
        print(f"crossings_bias_table: {error}", file=sys.stderr)
        return 2
    except ValueError:
        print("crossings_bias_table: a crossing is not named PROCESS_TEMP_VDD_PASSIVES", file=sys.stderr)
        return 2

    headings = ["crossing (process, °C, V, passives)"] + [heading for heading, _, _ in COLUMNS] + ["rows missed"]
    print("| " + " | ".join(headings) + " |")
    print("|" + "---|" * len(headings))
    for name, figures in rows:
        cells = [name] + [shown(figures.get(figure), decimals) for _, figure, decimals in COLUMNS]
        print("| " + " | ".join(cells + [misses(figures)]) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
