#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# eota_share.py - EOTA's share of the all-pass gain deviation
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import monotone  # noqa: E402
import post  # noqa: E402

POINTS = 11
F0_HZ = 50e6
C_F = 1e-12
ANGLE_FILE = "eota_share_phi.txt"


# ------------------------------------------------------------------------------
# Angles from the run log
# ------------------------------------------------------------------------------

def read_angles(path, points):
    return post.read_points(path, "phi_r_deg_", points, "angle", "angle")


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
    return post.flatness(["--theta", "0", "--cx", "0", "--phi", path, "--x", repr(x_lo), repr(x_hi)])


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/eota_share.py")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    path = post.log_path("eota_share", options.log)
    if path is None:
        return 2
    if options.points < 2:
        print("eota_share: at least two points are needed", file=sys.stderr)
        return 2

    # tuning sense first
    try:
        resistances = monotone.read_curve(path, options.points)
        monotone.judge(resistances)
    except post.Unusable as error:
        print(f"eota_share: cannot check: {error}", file=sys.stderr)
        return 2
    except post.Refused as error:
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
    except post.Unusable as error:
        print(f"eota_share: cannot check: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"eota_share: cannot write the angle file: {error}", file=sys.stderr)
        return 2

    print(f"eota_share_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
