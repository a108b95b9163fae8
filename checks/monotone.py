#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# monotone.py - EOTA resistance must fall strictly along VC
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

POINTS = 11
FIGURE = re.compile(r"^r_ohm_(\d+)\s*=\s*(\S+)\s*$")


class Unusable(Exception):
    pass


class Refused(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_log(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise Unusable(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Unusable(f"{path}: not a text file")


def read_curve(path, points):
    values = {}
    for line_number, line in enumerate(read_log(path), 1):
        text = line.strip()
        if not text.startswith("r_ohm_"):
            continue
        where = f"{path}:{line_number}"
        match = FIGURE.match(text)
        if not match:
            raise Unusable(f"{where}: expected 'r_ohm_N = value': {text!r}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise Unusable(f"{where}: not a number: {match.group(2)!r}")
        if not math.isfinite(value) or value <= 0.0:
            raise Unusable(f"{where}: not a finite positive resistance: {match.group(2)!r}")
        if index in values:
            raise Unusable(f"{where}: point {index} printed twice")
        if index >= points:
            raise Unusable(f"{where}: point {index} past the {points} expected")
        values[index] = value

    missing = [str(index) for index in range(points) if index not in values]
    if missing:
        raise Unusable(f"{path}: no R at point {', '.join(missing)} of {points}")
    return [values[index] for index in range(points)]


# ------------------------------------------------------------------------------
# Sense
# ------------------------------------------------------------------------------

def judge(curve):
    steps = list(zip(curve, curve[1:]))
    if all(later > earlier for earlier, later in steps):
        raise Refused("R rises with VC at every point: reversed tuning sense "
                      "(R must fall as VC rises)")
    for index, (earlier, later) in enumerate(steps):
        if later == earlier:
            raise Refused(f"R is flat from point {index} to {index + 1} ({earlier:g} ohm); "
                          "R must fall strictly as VC rises")
        if later > earlier:
            raise Refused(f"R folds: it rises from point {index} ({earlier:g} ohm) "
                          f"to point {index + 1} ({later:g} ohm); R must fall as VC rises")
    return curve[-1], curve[0]


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/monotone.py")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    path = options.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("monotone: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    if options.points < 2:
        print("monotone: at least two points are needed", file=sys.stderr)
        return 2

    try:
        low, high = judge(read_curve(path, options.points))
    except Unusable as error:
        print(f"monotone: cannot check: {error}", file=sys.stderr)
        return 2
    except Refused as error:
        print(f"monotone: refused: {error}", file=sys.stderr)
        return 1

    print(f"r_lo_ohm = {low:g}")
    print(f"r_hi_ohm = {high:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
