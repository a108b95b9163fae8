#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddcc_share.py - DDCC's share of the all-pass gain deviation
# ------------------------------------------------------------------------------

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import post  # noqa: E402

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
REFUSAL = "output does not follow the inputs"


# ------------------------------------------------------------------------------
# Figures from the run log
# ------------------------------------------------------------------------------

def read_figures(path):
    return post.read_named(path, NAMES, REFUSAL)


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
    return post.flatness(["--theta", repr(theta), "--eps", repr(error_pct / 100.0), "--cx", repr(cx),
                          "--x", repr(x_lo), repr(x_hi)])


def main(arguments):
    parser = argparse.ArgumentParser(prog="checks/ddcc_share.py")
    parser.add_argument("--x", nargs=2, type=float, default=[X_LO, X_HI], metavar=("X_LO", "X_HI"))
    parser.add_argument("log", nargs="?")
    options = parser.parse_args(arguments)

    path = post.log_path("ddcc_share", options.log)
    if path is None:
        return 2

    try:
        values = read_figures(path)
        name, error_pct = worst_error(values)
        figure = share(values[THETA], error_pct, values[CX], *options.x)
    except post.Refused as error:
        print(f"ddcc_share: refused: {error}", file=sys.stderr)
        return 1
    except post.Unusable as error:
        print(f"ddcc_share: cannot check: {error}", file=sys.stderr)
        return 2

    print(f"ddcc_share: path error from {name}", file=sys.stderr)
    print(f"ddcc_share_eps_pct = {error_pct!r}")
    print(f"ddcc_share_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
