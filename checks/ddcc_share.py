#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddcc_share.py - DDCC's share of the all-pass gain deviation
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TOOL = os.path.join(ROOT, "tool", "kagtune")

X_LO = 0.2
X_HI = 5.0
THETA = "theta_deg"
CX = "cx_v2_ff"
# The plan's path gain error (Architecture, section 2, Budgets, gain
# flatness): DDCC1's X path against its IN path and DDCC2's gain against
# 2. The V3 path carries XR, which holds no signal, so it has its own row
# and stays out of the share.
ERRORS = ("gain_err_ddcc2_pct", "gain_err_v2_pct")
NAMES = (THETA, CX) + ERRORS
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
RESULT = re.compile(r"^gain_dev_db = (\S+)$")
REFUSAL = "output does not follow the inputs"


class Unusable(Exception):
    pass


class Refused(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures from the run log
# ------------------------------------------------------------------------------

def read_log(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise Unusable(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Unusable(f"{path}: not a text file")


def read_figures(path):
    values = {}
    for line_number, line in enumerate(read_log(path), 1):
        text = line.strip()
        if REFUSAL in text:
            raise Refused(f"{path}:{line_number}: the bench printed no figures: {text!r}")
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        if name not in NAMES:
            continue
        where = f"{path}:{line_number}"
        match = FIGURE.match(text)
        if not match:
            raise Unusable(f"{where}: expected '{name} = value': {text!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise Unusable(f"{where}: not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise Unusable(f"{where}: not a finite number: {match.group(2)!r}")
        if name in values:
            raise Unusable(f"{where}: {name} printed twice")
        values[name] = value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise Unusable(f"{path}: no {', '.join(missing)}")
    return values


# The greatest magnitude keeps its own sign; on a tie the first listed wins.
def worst_error(values):
    worst = ERRORS[0]
    for name in ERRORS[1:]:
        if abs(values[name]) > abs(values[worst]):
            worst = name
    return worst, values[worst]


# ------------------------------------------------------------------------------
# Share through the tool
# ------------------------------------------------------------------------------

def share(theta, error_pct, cx, x_lo, x_hi):
    command = ["tclsh", TOOL, "flatness", "--theta", repr(theta), "--eps", repr(error_pct / 100.0),
               "--cx", repr(cx), "--x", repr(x_lo), repr(x_hi), "--digits", "4"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Unusable(f"kagtune flatness did not run: {error}")
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise Unusable(f"kagtune flatness exited {result.returncode}: "
                       f"{message[-1] if message else 'no message'}")
    lines = result.stdout.strip().splitlines()
    match = RESULT.match(lines[-1]) if len(lines) == 1 else None
    if not match:
        raise Unusable(f"kagtune flatness printed {result.stdout.strip()!r}")
    return float(match.group(1))


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/ddcc_share.py")
    parser.add_argument("--x", nargs=2, type=float, default=[X_LO, X_HI], metavar=("X_LO", "X_HI"))
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    path = options.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ddcc_share: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")

    try:
        values = read_figures(path)
        name, error_pct = worst_error(values)
        figure = share(values[THETA], error_pct, values[CX], *options.x)
    except Refused as error:
        print(f"ddcc_share: refused: {error}", file=sys.stderr)
        return 1
    except Unusable as error:
        print(f"ddcc_share: cannot check: {error}", file=sys.stderr)
        return 2

    print(f"ddcc_share: path error from {name}", file=sys.stderr)
    print(f"ddcc_share_eps_pct = {error_pct!r}")
    print(f"ddcc_share_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
