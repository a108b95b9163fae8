#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# eota_share.py - EOTA's share of the all-pass gain deviation
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import monotone  # noqa: E402

POINTS = 11
F0_HZ = 50e6
C_F = 1e-12
FIGURE = re.compile(r"^phi_r_deg_(\d+)\s*=\s*(\S+)\s*$")
RESULT = re.compile(r"^gain_dev_db = (\S+)$")
TOOL = os.path.join(ROOT, "tool", "kagtune")
ANGLE_FILE = "eota_share_phi.txt"


# ------------------------------------------------------------------------------
# Angles from the run log
# ------------------------------------------------------------------------------

def read_angles(path, points):
    values = {}
    for line_number, line in enumerate(monotone.read_log(path), 1):
        text = line.strip()
        if not text.startswith("phi_r_deg_"):
            continue
        where = f"{path}:{line_number}"
        match = FIGURE.match(text)
        if not match:
            raise monotone.Unusable(f"{where}: expected 'phi_r_deg_N = value': {text!r}")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise monotone.Unusable(f"{where}: not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise monotone.Unusable(f"{where}: not a finite angle: {match.group(2)!r}")
        if index in values:
            raise monotone.Unusable(f"{where}: point {index} printed twice")
        if index >= points:
            raise monotone.Unusable(f"{where}: point {index} past the {points} expected")
        values[index] = value

    missing = [str(index) for index in range(points) if index not in values]
    if missing:
        raise monotone.Unusable(f"{path}: no angle at point {', '.join(missing)} of {points}")
    return [values[index] for index in range(points)]


# ------------------------------------------------------------------------------
# Share through the tool
# ------------------------------------------------------------------------------

def angle_table(resistances, angles):
    scale = 2.0 * math.pi * F0_HZ * C_F
    return sorted((scale * resistance, angle) for resistance, angle in zip(resistances, angles))


def write_angles(path, table):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("# x = 2 pi 50 MHz 1 pF r_ohm, phi_r_deg, from the eota_ac points\n")
        for x, angle in table:
            handle.write(f"{x!r} {angle!r}\n")


def share(path, x_lo, x_hi):
    command = ["tclsh", TOOL, "flatness", "--theta", "0", "--cx", "0", "--phi", path,
               "--x", repr(x_lo), repr(x_hi), "--digits", "4"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise monotone.Unusable(f"kagtune flatness did not run: {error}")
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise monotone.Unusable(f"kagtune flatness exited {result.returncode}: "
                                f"{message[-1] if message else 'no message'}")
    lines = result.stdout.strip().splitlines()
    match = RESULT.match(lines[-1]) if len(lines) == 1 else None
    if not match:
        raise monotone.Unusable(f"kagtune flatness printed {result.stdout.strip()!r}")
    return float(match.group(1))


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/eota_share.py")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    path = options.log
    if path is None:
        if not folder:
            print("eota_share: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    if options.points < 2:
        print("eota_share: at least two points are needed", file=sys.stderr)
        return 2

    # tuning sense first
    try:
        resistances = monotone.read_curve(path, options.points)
        monotone.judge(resistances)
    except monotone.Unusable as error:
        print(f"eota_share: cannot check: {error}", file=sys.stderr)
        return 2
    except monotone.Refused as error:
        print(f"eota_share: refused: {error}", file=sys.stderr)
        return 1

    # The angle file stays in the run folder for a look after the run.
    try:
        table = angle_table(resistances, read_angles(path, options.points))
        if folder:
            angle_path = os.path.join(folder, ANGLE_FILE)
            write_angles(angle_path, table)
            figure = share(angle_path, table[0][0], table[-1][0])
        else:
            with tempfile.TemporaryDirectory() as scratch:
                angle_path = os.path.join(scratch, ANGLE_FILE)
                write_angles(angle_path, table)
                figure = share(angle_path, table[0][0], table[-1][0])
    except monotone.Unusable as error:
        print(f"eota_share: cannot check: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"eota_share: cannot write the angle file: {error}", file=sys.stderr)
        return 2

    print(f"eota_share_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
