# ------------------------------------------------------------------------------
# post.py - run log figures and tool call for post scripts
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(os.path.dirname(HERE), "tool", "kagtune")
RESULT = re.compile(r"^gain_dev_db = (\S+)$")


class Unusable(Exception):
    pass


class Refused(Exception):
    pass


# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------

# The log given, else run.log in SIGNOFF_DIR; None once the message is out.
def log_path(program, given):
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return os.path.join(folder, "run.log")


# place and stripped text of each line
def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Unusable(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Unusable(f"{path}: not a text file")
    return [(f"{path}:{number}", line.strip()) for number, line in enumerate(lines, 1)]


# The pattern's groups are the name (or index) and the value.
def figure(where, text, pattern, form, kind="number", positive=False):
    match = pattern.match(text)
    if not match:
        raise Unusable(f"{where}: expected '{form} = value': {text!r}")
    try:
        value = float(match.group(2))
    except ValueError:
        raise Unusable(f"{where}: not a number: {match.group(2)!r}")
    if not math.isfinite(value) or (positive and value <= 0.0):
        raise Unusable(f"{where}: not a finite {kind}: {match.group(2)!r}")
    return match.group(1), value


# NAME = value lines for each of names, each printed once; a line holding
# refusal, where one is given, is the bench's own refusal.
NAMED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_named(path, names, refusal=None):
    values = {}
    for where, text in read_lines(path):
        if refusal is not None and refusal in text:
            raise Refused(f"{where}: the bench printed no figures: {text!r}")
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        if name not in names:
            continue
        name, value = figure(where, text, NAMED, name)
        if name in values:
            raise Unusable(f"{where}: {name} printed twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise Unusable(f"{path}: no {', '.join(missing)}")
    return values


# PREFIX0 to PREFIXn, n = points - 1, each printed once
def read_points(path, prefix, points, quantity, kind, positive=False):
    pattern = re.compile(rf"^{re.escape(prefix)}(\d+)\s*=\s*(\S+)\s*$")
    values = {}
    for where, text in read_lines(path):
        if not text.startswith(prefix):
            continue
        index, value = figure(where, text, pattern, f"{prefix}N", kind, positive)
        index = int(index)
        if index in values:
            raise Unusable(f"{where}: point {index} printed twice")
        if index >= points:
            raise Unusable(f"{where}: point {index} past the {points} expected")
        values[index] = value

    missing = [str(index) for index in range(points) if index not in values]
    if missing:
        raise Unusable(f"{path}: no {quantity} at point {', '.join(missing)} of {points}")
    return [values[index] for index in range(points)]


# ------------------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------------------

def flatness(arguments):
    command = ["tclsh", TOOL, "flatness"] + arguments + ["--digits", "4"]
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
