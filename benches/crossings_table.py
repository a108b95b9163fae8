#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py - all-pass phase range and gain deviation per crossing
# ------------------------------------------------------------------------------

import cmath
import math
import sys

OMEGA_C = 2 * math.pi * 50e6 * 1e-12


class Unusable(Exception):
    pass


def all_pass(magnitude, angle_deg):
    x = OMEGA_C * magnitude * cmath.exp(1j * math.radians(angle_deg))
    h = (1 - 1j * x) / (1 + 1j * x)
    phase = math.degrees(cmath.phase(h))
    if phase > 0:
        phase -= 360
    return phase, 20 * math.log10(abs(h))


def read_points(lines):
    crossings = {}
    order = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise Unusable(f"line {number}: expected 6 fields: {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise Unusable(f"line {number}: not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise Unusable(f"line {number}: unusable value: {line.strip()!r}")
        if fields[0] not in crossings:
            crossings[fields[0]] = []
            order.append(fields[0])
        crossings[fields[0]].append(values)
    if not order:
        raise Unusable("no points")
    return [(name, crossings[name]) for name in order]


def summary(points):
    points = sorted(points)
    magnitudes = [point[1] for point in points]
    angles = [point[2] for point in points]
    phases, gains = zip(*(all_pass(point[1], point[2]) for point in points))
    falling = all(later < earlier for earlier, later in zip(magnitudes, magnitudes[1:]))
    return {
        "r_lo_vc": magnitudes[0],
        "r_hi_vc": magnitudes[-1],
        "angle_min": min(angles),
        "angle_max": max(angles),
        "monotone": falling,
        "range": max(phases) - min(phases),
        "deviation": max(gains) - min(gains),
        "idd": points[-1][4],
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: crossings_table.py POINTS", file=sys.stderr)
        return 2
    try:
        with open(arguments[0], encoding="utf-8") as handle:
            crossings = read_points(handle.read().splitlines())
    except (OSError, Unusable) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 2
    print("| crossing | R(VC_lo) Ω | R(VC_hi) Ω | angle of Z (°) | monotone | phase range (°) | gain deviation (dB) | IDD at VC_hi (µA) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, points in crossings:
        row = summary(points)
        print(f"| {name} | {row['r_lo_vc']:.0f} | {row['r_hi_vc']:.0f} | "
              f"{row['angle_min']:+.1f} to {row['angle_max']:+.1f} | {'yes' if row['monotone'] else 'no'} | "
              f"{row['range']:.1f} | {row['deviation']:.2f} | {row['idd']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
