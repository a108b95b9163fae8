#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# monotone.py - EOTA resistance must fall strictly along VC
# ------------------------------------------------------------------------------

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import post  # noqa: E402

POINTS = 11


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_curve(path, points):
    return post.read_points(path, "r_ohm_", points, "R", "positive resistance", positive=True)


# ------------------------------------------------------------------------------
# Sense
# ------------------------------------------------------------------------------

def judge(curve):
    steps = list(zip(curve, curve[1:]))
    if all(later > earlier for earlier, later in steps):
        raise post.Refused("R rises with VC at every point: reversed tuning sense "
                           "(R must fall as VC rises)")
    for index, (earlier, later) in enumerate(steps):
        if later == earlier:
            raise post.Refused(f"R is flat from point {index} to {index + 1} ({earlier:g} ohm); "
                               "R must fall strictly as VC rises")
        if later > earlier:
            raise post.Refused(f"R folds: it rises from point {index} ({earlier:g} ohm) "
                               f"to point {index + 1} ({later:g} ohm); R must fall as VC rises")
    return curve[-1], curve[0]


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/monotone.py")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    path = post.log_path("monotone", options.log)
    if path is None:
        return 2
    if options.points < 2:
        print("monotone: at least two points are needed", file=sys.stderr)
        return 2

    try:
        low, high = judge(read_curve(path, options.points))
    except post.Unusable as error:
        print(f"monotone: cannot check: {error}", file=sys.stderr)
        return 2
    except post.Refused as error:
        print(f"monotone: refused: {error}", file=sys.stderr)
        return 1

    print(f"r_lo_ohm = {low:g}")
    print(f"r_hi_ohm = {high:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
