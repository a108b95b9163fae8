# ======================================================================
# guard_ring.py
# Closed VSS-tied p-tap guard ring check
# ======================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# SKY130 GDS layers
# ----------------------------------------------------------------------

DRAWN = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon1":  (66, 44),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "urpm":    (79, 20),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
}

# Text layers per metal: drawing, label and pin purposes
LABELS = {
    "li1":  [(67, 20), (67, 5), (67, 16)],
    "met1": [(68, 20), (68, 5), (68, 16)],
    "met2": [(69, 20), (69, 5), (69, 16)],
    "met3": [(70, 20), (70, 5), (70, 16)],
    "met4": [(71, 20), (71, 5), (71, 16)],
    "met5": [(72, 20), (72, 5), (72, 16)],
}

# Cut layer and the conductors it joins
CUTS = [
    ("licon1", ("ptap", "ntap", "diff", "poly", "li1")),
    ("mcon",   ("li1", "met1")),
    ("via",    ("met1", "met2")),
    ("via2",   ("met2", "met3")),
    ("via3",   ("met3", "met4")),
    ("via4",   ("met4", "met5")),
]

GROUND = "VSS"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

def merged(region):
    # Corner-touching shapes stay apart, so a ring closed only at a
    # corner is reported as open.
    return region.merged(True, 0)


def holes_of(polygon):
    hull = db.Polygon(list(polygon.each_point_hull()))
    return db.Region(hull) - db.Region(polygon)


def rings_of(region):
    return [polygon for polygon in region.each() if polygon.holes() > 0]


def where(box, dbu):
    return "(%.3f, %.3f)" % (box.left * dbu, box.bottom * dbu)


# ----------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError("no such file: %s" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError("cell %s not found in %s" % (cell_name, path))
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


# ----------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------

def conductors(drawn):
    ptap = merged((drawn["tap"] & drawn["psdm"]) - drawn["nwell"])
    return {
        "ptap": ptap,
        "ntap": merged(drawn["tap"] - ptap),
        "diff": merged(drawn["diff"]),
        "poly": merged(drawn["poly"]),
        "li1":  merged(drawn["li1"]),
        "met1": merged(drawn["met1"]),
        "met2": merged(drawn["met2"]),
        "met3": merged(drawn["met3"]),
        "met4": merged(drawn["met4"]),
        "met5": merged(drawn["met5"]),
    }


def trace(seed_layer, seed, layers, drawn):
    net = {name: db.Region() for name in layers}
    net[seed_layer] = db.Region(seed)

    grown = True
    while grown:
        grown = False
        for cut_name, members in CUTS:
            landed = db.Region()
            for member in members:
                if not net[member].is_empty():
                    landed += drawn[cut_name].overlapping(net[member])
            if landed.is_empty():
                continue

            for member in members:
                reached = layers[member].overlapping(landed) | net[member]
                if reached.area() > net[member].area():
                    net[member] = reached
                    grown = True
    return net


def ground_labels(layout, cell):
    found = []
    for metal, layers in LABELS.items():
        for layer in layers:
            for text in texts(layout, cell, layer):
                if text.string == GROUND:
                    found.append((metal, db.Point(text.x, text.y)))
    return found


def tied(net, labels):
    for metal, point in labels:
        for polygon in net[metal].each():
            if polygon.inside(point):
                return True
    return False


# ----------------------------------------------------------------------
# Ring check
# ----------------------------------------------------------------------

def devices_of(drawn):
    gates = drawn["poly"] & drawn["diff"]
    markers = drawn["polyres"] + drawn["rpm"] + drawn["urpm"]
    resistors = drawn["poly"] & markers
    return merged(gates + resistors)


def check(layout, cell):
    dbu = layout.dbu
    drawn = {name: shapes(layout, cell, layer) for name, layer in DRAWN.items()}
    layers = conductors(drawn)
    devices = devices_of(drawn)
    labels = ground_labels(layout, cell)

    if devices.is_empty():
        return None, ["no devices (poly over diff, or poly resistor body) in cell"]
    if layers["ptap"].is_empty():
        return None, ["no p-tap (tap under psdm, outside nwell) in cell"]

    tap_rings = rings_of(layers["ptap"])
    if not tap_rings:
        return None, ["p-tap ring is open: no tap loop encloses a hole"]

    metal_rings = rings_of(layers["met1"])
    enclosed = db.Region()
    ring_area = 0.0
    problems = []

    # Qualify each closed tap loop
    for tap_ring in tap_rings:
        spot = where(tap_ring.bbox(), dbu)
        net = trace("ptap", tap_ring, layers, drawn)
        tap_region = db.Region(tap_ring)

        covers = [
            ring for ring in metal_rings
            if not (db.Region(ring) & tap_region).is_empty()
        ]
        if not covers:
            problems.append("tap ring at %s has no closed met1 loop over it" % spot)
            continue

        joined = [ring for ring in covers if not net["met1"].interacting(db.Region(ring)).is_empty()]
        if not joined:
            problems.append("met1 loop over tap ring at %s is not contacted to the tap" % spot)
            continue

        if not labels:
            problems.append("no %s label on li1 or metal in cell" % GROUND)
            continue
        if not tied(net, labels):
            problems.append("tap ring at %s does not reach a %s label" % (spot, GROUND))
            continue

        for ring in joined:
            enclosed += holes_of(tap_ring) & holes_of(ring)
        ring_area += tap_ring.area() * dbu * dbu

    # Every device inside some qualified ring
    outside = devices.not_inside(enclosed)
    if outside.is_empty():
        return (ring_area, devices.count()), []

    first = min(outside.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    problems.append(
        "%d of %d devices lie outside every closed VSS-tied p-tap ring, first at %s"
        % (outside.count(), devices.count(), where(first.bbox(), dbu))
    )
    return None, problems


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: guard_ring.py GDS CELL", file=sys.stderr)
        return 2

    path, cell_name = argv[1], argv[2]
    try:
        layout, cell = load(path, cell_name)
        result, problems = check(layout, cell)
    except CheckError as error:
        print("guard_ring: ERROR %s" % error, file=sys.stderr)
        return 2
    except Exception as error:
        print("guard_ring: ERROR check could not run: %s" % error, file=sys.stderr)
        return 2

    if problems:
        print("guard_ring: FAIL cell=%s" % cell_name)
        for problem in dict.fromkeys(problems):
            print("  %s" % problem)
        return 1

    ring_area, count = result
    print("guard_ring: PASS cell=%s ring_area=%.3f devices=%d" % (cell_name, ring_area, count))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
