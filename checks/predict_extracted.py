#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# predict_extracted.py - extracted operating point under schematic names
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys

TOLERANCE = 0.01
QUANTITIES = ("id", "gm", "gmbs")
SEARCH_LIMIT = 2000
KIT_PREFIX = "sky130_fd_pr__"
MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"""(\S+?)\s*=\s*('[^']*'|\{[^}]*\}|"[^"]*"|\S+)""")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class Refused(Exception):
    pass


class SearchStopped(Exception):
    pass


class Device:
    def __init__(self, name, model, nets, width, length, where):
        self.name = name
        self.model = model
        self.drain, self.gate, self.source, self.body = nets
        self.width = width
        self.length = length
        self.where = where

    def describe(self):
        return (f"{self.name} ({self.drain} {self.gate} {self.source} {self.body} "
                f"{self.model.removeprefix(KIT_PREFIX)} W={self.width:g} L={self.length:g})")


# ------------------------------------------------------------------------------
# SPICE reading
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise Refused(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Refused(f"{path}: not a text file")


def logical_lines(path):
    lines = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.rstrip("\r")
        if line.startswith("+"):
            if not lines:
                raise Refused(f"{path}:{line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((line_number, line))

    result = []
    for line_number, line in lines:
        line = re.sub(r"(;|\s\$(\s|$)).*$", "", line).strip()
        if line and not line.startswith("*"):
            result.append((f"{path}:{line_number}", line))
    return result


def number(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise Refused(f"{where}: not a number: {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise Refused(f"{where}: not finite: {text!r}")
    return value


def split_element(line):
    parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
    words = PARAMETER.sub(" ", line).split()
    return words, parameters


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for where, line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise Refused(f"{where}: .subckt inside {current}")
            words, _ = split_element(line)
            if len(words) < 2:
                raise Refused(f"{where}: .subckt without a name")
            current = words[1].lower()
            subcircuits[current] = {"ports": [word.lower() for word in words[2:]], "elements": []}
        elif lower.startswith(".ends"):
            if current is None:
                raise Refused(f"{where}: .ends outside a subcircuit")
            current = None
        elif lower[0] in "xm" and current is not None:
            subcircuits[current]["elements"].append((where, line))
    if current is not None:
        raise Refused(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def unity(parameters, keys, where, name):
    for key in keys:
        if key in parameters and number(parameters[key], where) != 1.0:
            raise Refused(f"{where}: {name} has {key}={parameters[key]}, only 1 is handled")


def size(parameters, key, where, name):
    if key not in parameters:
        raise Refused(f"{where}: {name} has no {key.upper()}")
    value = number(parameters[key], where)
    if value <= 0.0:
        raise Refused(f"{where}: {name} has {key.upper()}={parameters[key]}")
    return value


def mosfet(name, words, parameters, where):
    if words[0][0].lower() == "m":
        nets, model = words[1:5], words[5] if len(words) == 6 else ""
    else:
        nets, model = words[1:-1], words[-1]
    if len(nets) != 4 or not model:
        raise Refused(f"{where}: MOSFET {words[0]} does not have four nets and a model")
    unity(parameters, ("m", "mult"), where, words[0])
    return Device(name, model.lower(), [net.lower() for net in nets],
                  size(parameters, "w", where, words[0]), size(parameters, "l", where, words[0]), where)


def model_of(words):
    return (words[5] if words[0][0].lower() == "m" and len(words) > 5 else words[-1]).lower()


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def flatten(subcircuits, cell, path, prefix, connections, depth, devices):
    if depth > 20:
        raise Refused(f"subcircuits nest deeper than 20 levels at {path}")

    def net(local):
        local = local.lower()
        if local in connections:
            return connections[local]
        if local == "0":
            return local
        return prefix + local

    for where, line in subcircuits[cell]["elements"]:
        words, parameters = split_element(line)
        if len(words) < 2:
            raise Refused(f"{where}: element without nets: {line!r}")
        instance = words[0].lower()
        name = f"{path}.{instance}"
        model = model_of(words)
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise Refused(f"{where}: {words[0]} has {len(nets)} nets, {model} has {len(ports)} ports")
            unity(parameters, ("m", "mult"), where, words[0])
            inner = {port: net(outer) for port, outer in zip(ports, nets)}
            flatten(subcircuits, model, name, f"{prefix}{instance}_", inner, depth + 1, devices)
        elif MOSFET_MODEL.match(model):
            device = mosfet(name, words, parameters, where)
            device.drain, device.gate, device.source, device.body = (
                net(device.drain), net(device.gate), net(device.source), net(device.body))
            devices.append(device)
        elif not model.startswith(KIT_PREFIX):
            raise Refused(f"{where}: {words[0]} uses {model}, which is neither in the file nor a kit device")


def read_schematic(path, cell, prefix):
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise Refused(f"{path}: no subcircuit {cell}")
    devices = []
    top = {port: port for port in subcircuits[cell]["ports"]}
    flatten(subcircuits, cell, prefix, "", top, 0, devices)
    if not devices:
        raise Refused(f"{path}: {cell} holds no MOSFET")
    return subcircuits[cell]["ports"], devices


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def read_extracted(path, cell):
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise Refused(f"{path}: no subcircuit {cell}")
    devices = []
    seen = set()
    for where, line in subcircuits[cell]["elements"]:
        words, parameters = split_element(line)
        if len(words) < 2:
            raise Refused(f"{where}: element without nets: {line!r}")
        model = model_of(words)
        if MOSFET_MODEL.match(model):
            if words[0].lower() in seen:
                raise Refused(f"{where}: {words[0]} given twice")
            seen.add(words[0].lower())
            devices.append(mosfet(words[0], words, parameters, where))
        elif not model.startswith(KIT_PREFIX):
            raise Refused(f"{where}: {words[0]} uses {model}; the extracted netlist must be flat")
    if not devices:
        raise Refused(f"{path}: {cell} holds no MOSFET")
    return subcircuits[cell]["ports"], devices


def read_operating_point(path, prefix, devices):
    values = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{line_number}"
        match = OP_LINE.match(line)
        if not match:
            raise Refused(f"{where}: expected 'name = value': {line.strip()!r}")
        name = match.group(1).lower()
        if name in values:
            raise Refused(f"{where}: {match.group(1)} given twice")
        values[name] = number(match.group(2), where)

    known = {f"{prefix}.{device.name.lower()}" for device in devices}
    stray = sorted(name for name in values if name.rsplit(".", 1)[0] not in known)
    if stray:
        raise Refused(f"{path} holds values of devices the extracted netlist lacks: {', '.join(stray[:5])}")
    return values


# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

def close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def group(devices):
    groups = {}
    for device in devices:
        key = (device.model, round(device.length, 6), device.gate, device.body,
               frozenset((device.drain, device.source)))
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def width(members):
    return sum(device.width for device in members)


def fits(schematic, extracted):
    first, other = schematic[0], extracted[0]
    return (first.model == other.model and close(first.length, other.length)
            and close(width(schematic), width(extracted))
            and len({first.drain, first.source}) == len({other.drain, other.source}))


# Every way the extracted group's nets can take the schematic group's under the
# bindings so far; drain and source may be swapped, as Magic names them freely.
def bindings(schematic, extracted, bound, reverse):
    first, other = schematic[0], extracted[0]
    orders = [(other.drain, other.source)]
    if other.drain != other.source:
        orders.append((other.source, other.drain))
    ways = []
    for drain, source in orders:
        pairs = [(other.gate, first.gate), (other.body, first.body),
                 (drain, first.drain), (source, first.source)]
        added = {}
        taken = {}
        for extracted_net, schematic_net in pairs:
            known = bound.get(extracted_net, added.get(extracted_net))
            if known is not None:
                if known != schematic_net:
                    break
                continue
            owner = reverse.get(schematic_net, taken.get(schematic_net))
            if owner is not None and owner != extracted_net:
                break
            added[extracted_net] = schematic_net
            taken[schematic_net] = extracted_net
        else:
            if list(added.items()) not in ways:
                ways.append(list(added.items()))
    return ways


class Matcher:
    def __init__(self, schematic_groups, extracted_groups, schematic_nets, extracted_nets):
        self.schematic = schematic_groups
        self.extracted = extracted_groups
        self.candidates = [[index for index, extracted in enumerate(extracted_groups)
                            if fits(schematic, extracted)] for schematic in schematic_groups]
        self.bound = {net: net for net in extracted_nets if net in schematic_nets}
        self.reverse = dict(self.bound)
        self.assigned = {}
        self.used = set()
        self.steps = 0

    def options(self, index):
        found = []
        for candidate in self.candidates[index]:
            if candidate in self.used:
                continue
            for added in bindings(self.schematic[index], self.extracted[candidate],
                                  self.bound, self.reverse):
                found.append((candidate, added))
        return found

    def tightest(self, skipped):
        best = None
        for index in range(len(self.schematic)):
            if index in self.assigned or index in skipped:
                continue
            found = self.options(index)
            if best is None or len(found) < len(best[1]):
                best = (index, found)
                if not found:
                    break
        return best

    def take(self, index, candidate, added):
        self.assigned[index] = candidate
        self.used.add(candidate)
        for extracted_net, schematic_net in added:
            self.bound[extracted_net] = schematic_net
            self.reverse[schematic_net] = extracted_net

    def release(self, index, candidate, added):
        del self.assigned[index]
        self.used.discard(candidate)
        for extracted_net, schematic_net in added:
            del self.bound[extracted_net]
            del self.reverse[schematic_net]

    def search(self):
        self.steps += 1
        if self.steps > SEARCH_LIMIT:
            raise SearchStopped()
        best = self.tightest(set())
        if best is None:
            return True
        index, found = best
        for candidate, added in found:
            self.take(index, candidate, added)
            if self.search():
                return True
            self.release(index, candidate, added)
        return False

    # Closest mapping, used only to name what fails: a group with no option
    # left is skipped, and the fewest skips found within the step limit win.
    def closest(self, skipped, best):
        self.steps += 1
        if self.steps > SEARCH_LIMIT:
            raise SearchStopped()
        if best and len(skipped) >= len(best["skipped"]):
            return
        choice = self.tightest(skipped)
        if choice is None:
            best.update(skipped=set(skipped), used=set(self.used), assigned=dict(self.assigned))
            return
        index, found = choice
        if not found:
            skipped.add(index)
            self.closest(skipped, best)
            skipped.discard(index)
            return
        for candidate, added in found:
            self.take(index, candidate, added)
            self.closest(skipped, best)
            self.release(index, candidate, added)


def is_dummy(device, rails):
    return device.drain == device.gate == device.source and device.drain in rails


def match(schematic_devices, extracted_devices, rails):
    dummies = [device for device in extracted_devices if is_dummy(device, rails)]
    active = [device for device in extracted_devices if not is_dummy(device, rails)]
    schematic_groups = group(schematic_devices)
    extracted_groups = group(active)
    schematic_nets = {net for device in schematic_devices
                      for net in (device.drain, device.gate, device.source, device.body)}
    extracted_nets = {net for device in active
                      for net in (device.drain, device.gate, device.source, device.body)}

    matcher = Matcher(schematic_groups, extracted_groups, schematic_nets, extracted_nets)
    try:
        complete = matcher.search()
    except SearchStopped:
        complete = False
    assigned = dict(matcher.assigned)
    stopped = False

    if not complete:
        matcher = Matcher(schematic_groups, extracted_groups, schematic_nets, extracted_nets)
        best = {}
        try:
            matcher.closest(set(), best)
        except SearchStopped:
            stopped = True
        if not best:
            raise Refused(f"no mapping reached every schematic device within {SEARCH_LIMIT} steps")
        assigned = best["assigned"]

    used = set(assigned.values())
    unmatched = [device for index, members in enumerate(schematic_groups)
                 if index not in assigned for device in members]
    unclaimed = [device for index, members in enumerate(extracted_groups)
                 if index not in used for device in members]

    if unmatched or unclaimed:
        lines = [f"schematic device maps to no extracted device: {device.describe()}"
                 for device in unmatched]
        lines += [f"extracted device claimed by no schematic device: {device.describe()}"
                  for device in unclaimed]
        if stopped:
            lines.append(f"the search stopped after {SEARCH_LIMIT} steps; the names above come from "
                         "the closest mapping found by then")
        raise Refused("\n".join(lines))

    pairs = [(schematic_groups[index], extracted_groups[candidate])
             for index, candidate in sorted(assigned.items())]
    return pairs, dummies


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def value(values, prefix, device, quantity):
    name = f"{prefix}.{device.name.lower()}.{quantity}"
    if name not in values:
        raise Refused(f"no {quantity} for extracted device {device.name} ({name})")
    return values[name]


# ngspice gives id in each device's own conduction sense, so fingers drawn
# with drain and source swapped still add; opposite signs mean a mapping fault.
def summed(values, prefix, extracted, quantity):
    parts = [value(values, prefix, device, quantity) for device in extracted]
    total = sum(parts)
    size = sum(abs(part) for part in parts)
    if quantity == "id" and size > 0.0 and abs(total) < (1.0 - TOLERANCE) * size:
        names = " ".join(device.name for device in extracted)
        raise Refused(f"fingers {names} carry drain current in opposite senses")
    return total


def mapped_values(pairs, values, prefix):
    lines = []
    shared = []
    for schematic, extracted in pairs:
        totals = {quantity: summed(values, prefix, extracted, quantity) for quantity in QUANTITIES}
        share_total = width(schematic)
        if len(schematic) > 1:
            shared.append(schematic)
        for device in schematic:
            share = device.width / share_total
            for quantity in QUANTITIES:
                lines.append((device, quantity, totals[quantity] * share))
    return lines, shared


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="predict_extracted.py",
        description="Writes an extracted netlist's operating point under the schematic's device names.")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--op", required=True, help="opdump output of the extracted netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--prefix", required=True, help="bench instance of the cell, such as xdut")
    parser.add_argument("--rails", required=True, help="comma-separated supply nets, such as VDD,VSS")
    parser.add_argument("--out", required=True)
    parser.add_argument("--map", help="file for the device mapping")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    cell = options.cell.lower()
    prefix = options.prefix.lower()
    rails = {rail.strip().lower() for rail in options.rails.split(",") if rail.strip()}
    try:
        schematic_ports, schematic_devices = read_schematic(options.schematic, cell, prefix)
        extracted_ports, extracted_devices = read_extracted(options.extracted, cell)
        if schematic_ports != extracted_ports:
            raise Refused(f"ports differ: schematic {' '.join(schematic_ports)}, "
                          f"extracted {' '.join(extracted_ports)}")
        missing_rails = sorted(rails - set(schematic_ports))
        if not rails or missing_rails:
            raise Refused(f"rails must be ports of {cell}: {options.rails!r}")
        values = read_operating_point(options.op, prefix, extracted_devices)
        pairs, dummies = match(schematic_devices, extracted_devices, rails)
        lines, shared = mapped_values(pairs, values, prefix)
    except Refused as error:
        for line in str(error).splitlines():
            print(f"predict_extracted: refused: {line}", file=sys.stderr)
        return 2

    text = [f"# ngspice .op of {options.extracted} under the names of {options.schematic}"]
    text += [f"{device.name}.{quantity} = {amount:.6e}" for device, quantity, amount in lines]
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text) + "\n")
    if options.map:
        with open(options.map, "w", encoding="utf-8") as handle:
            for schematic, extracted in pairs:
                names = " ".join(device.name for device in extracted)
                for device in schematic:
                    handle.write(f"{device.name:<18} {names}\n")

    pieces = sum(len(extracted) for _, extracted in pairs)
    print(f"predict_extracted: {len(schematic_devices)} schematic devices from {pieces} extracted devices")
    for schematic in shared:
        names = ", ".join(device.name for device in schematic)
        print(f"predict_extracted: shared by W (same nets, model and L): {names}")
    for rail in sorted(rails):
        on_rail = [device for device in dummies if device.drain == rail]
        if not on_rail:
            continue
        largest = max(abs(values.get(f"{prefix}.{device.name.lower()}.id", 0.0)) for device in on_rail)
        names = " ".join(device.name for device in on_rail)
        print(f"predict_extracted: left out, {len(on_rail)} dummies with d, g and s on {rail} "
              f"(largest |id| {largest:.2e} A): {names}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
