# SNM cross-check

import math
import os
import re
import sys

import numpy as np

LIMIT_MV = 2.0
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ROOT2 = math.sqrt(2.0)
USAGE = "usage: snm_check.py FOLDER [FOLDER...], each FOLDER a bench vtc folder"

# Grid step and noise floor, as fractions of VDD
STEP = 1e-5
NOISE = 1e-4

# Envelope moves above this are reported with the vector, in V
SMOOTHED = 0.010

# Lobes of each sense: name, curve, mirrored curve, diagonal slope,
# outer end of the diagonals, and the sign of the gap inside the lobe
LOBES = {
    "inverting": (
        ("low", "rising", "falling", 1.0, "high", 1.0),
        ("high", "falling", "rising", 1.0, "low", -1.0),
    ),
    "noninverting": (
        ("low", "rising", "rising", -1.0, "low", 1.0),
        ("high", "falling", "falling", -1.0, "high", -1.0),
    ),
}


class Problem(Exception):
    pass


def say(line):
    print(line, flush=True)


def complain(line):
    print(f"snm_check: {line}", file=sys.stderr, flush=True)


def decimal(text):
    if NUMBER.fullmatch(text) is None:
        return None
    value = float(text)
    if not math.isfinite(value):
        return None
    return value


def millivolts(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read_lines(path):
    if not os.path.isfile(path):
        raise Problem(f"{path} does not exist")
    with open(path, errors="replace") as channel:
        text = channel.read()
    if not text.strip():
        raise Problem(f"{path} is empty")
    return text.splitlines()


def read_vectors(folder):
    path = os.path.join(folder, "vectors.txt")
    lines = read_lines(path)

    # check the header
    if not lines[0].startswith("#"):
        raise Problem(f'{path} line 1: expected a comment starting with #, got "{lines[0]}"')
    header = {}
    for index, key in ((2, "vdd"), (3, "ramp")):
        fields = lines[index - 1].split() if index <= len(lines) else []
        value = decimal(fields[1]) if len(fields) == 2 and fields[0] == key else None
        if value is None or value <= 0:
            text = lines[index - 1] if index <= len(lines) else ""
            raise Problem(f'{path} line {index}: expected "{key}" and a number above 0, got "{text}"')
        header[key] = value

    # read one line a vector
    vectors = []
    for index, line in enumerate(lines[3:], 4):
        fields = line.split()
        if len(fields) != 5:
            raise Problem(f"{path} line {index}: expected NAME SENSE RISING_V FALLING_V SNM_MV,"
                          f' got {len(fields)} fields in "{line}"')
        name, sense, rising, falling, snm = fields
        if sense not in LOBES:
            raise Problem(f'{path} line {index}: sense "{sense}" is neither inverting nor noninverting')
        for threshold in (rising, falling):
            if threshold != "none" and decimal(threshold) is None:
                raise Problem(f'{path} line {index}: threshold "{threshold}" is neither a number nor none')
        if decimal(snm) is None:
            raise Problem(f'{path} line {index}: SNM "{snm}" is not a number')
        if name in [vector[0] for vector in vectors]:
            raise Problem(f"{path} line {index}: vector {name} is listed twice")
        vectors.append((name, sense, decimal(snm)))
    if not vectors:
        raise Problem(f"{path} lists no vectors")
    return header["vdd"], vectors


def read_curve(folder, name, direction):
    path = os.path.join(folder, f"{name}.{direction}.dat")
    points = []
    for index, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if len(fields) != 2:
            raise Problem(f'{path} line {index}: expected 2 numbers, got "{line}"')
        for field in fields:
            if decimal(field) is None:
                raise Problem(f'{path} line {index}: "{field}" is not a number')
        points.append([decimal(field) for field in fields])
    if len(points) < 2:
        raise Problem(f"{path} has {len(points)} point, at least 2 are needed")
    inputs, outputs = np.array(points).T

    # check the sweep order
    ahead = np.diff(inputs) * (1.0 if direction == "rising" else -1.0)
    backward = np.flatnonzero(ahead < 0)
    if backward.size:
        index = backward[0] + 1
        raise Problem(f"{path} line {index + 1}: input {inputs[index]:g} V runs against the {direction} sweep")
    return inputs, outputs


# Clip the output to the rails and make it monotone along the sweep. The
# overshoot after a jump lies outside the rails, and the ringing left
# inside them is below a few mV; both would fold the curve back on its
# diagonals.
def settle(outputs, vdd, trend):
    clipped = np.clip(outputs, 0.0, vdd)
    if trend > 0:
        envelope = np.maximum.accumulate(clipped)
    else:
        envelope = np.minimum.accumulate(clipped)
    return envelope, float(np.max(np.abs(envelope - clipped)))


# Curve turned by 45 degrees, ascending across the diagonals
def rotate(xs, ys, slope):
    across = (ys - slope * xs) / ROOT2
    along = (xs + slope * ys) / ROOT2
    if across[0] > across[-1]:
        across = across[::-1]
        along = along[::-1]
    kept = np.concatenate(([True], np.diff(across) > 0))
    return across[kept], along[kept]


# Side of the largest square in one lobe, and why it is 0 if it is. The
# square's diagonal joins the two curves along a 45 degree line, so its
# side is the gap between them along that line over root 2. The lobe
# starts where the curves meet nearest the outer end and must close where
# they cross next, because an open run of positive gap is no lobe.
def lobe(curve, mirrored, slope, outer, sign, vdd):
    across_a, along_a = rotate(curve[0], curve[1], slope)
    across_b, along_b = rotate(mirrored[1], mirrored[0], slope)
    low = max(across_a[0], across_b[0])
    high = min(across_a[-1], across_b[-1])
    if len(across_a) < 2 or len(across_b) < 2 or high <= low:
        return 0.0, "the curves share no diagonal"

    # resample both on one uniform grid, with the corners of both curves
    # added so that a square resting on a corner is measured exactly
    grid = np.linspace(low, high, int(math.ceil((high - low) / (STEP * vdd))) + 1)
    corners = np.concatenate((across_a, across_b))
    grid = np.union1d(grid, corners[(corners > low) & (corners < high)])
    gap = sign * (np.interp(grid, across_a, along_a) - np.interp(grid, across_b, along_b)) / ROOT2
    if outer == "high":
        gap = gap[::-1]
    noise = NOISE * vdd
    if gap[0] > noise:
        return 0.0, "the curves do not meet at the outer end"

    # find the runs between crossings, from the outer end
    inside = gap > 0.0
    edges = np.diff(inside.astype(np.int8))
    starts = list(np.flatnonzero(edges == 1) + 1)
    if inside[0]:
        starts.insert(0, 0)
    stops = np.flatnonzero(edges == -1) + 1
    for start in starts:
        later = stops[stops > start]
        stop = int(later[0]) if later.size else len(gap)
        side = float(np.max(gap[start:stop]))
        if side <= noise:
            continue
        if stop == len(gap):
            return 0.0, "the curves cross fewer than three times"
        return side, ""
    return 0.0, "the curves never open a lobe"


# SNM of one vector in V, with notes for the report
def measure(curves, sense, vdd):
    notes = []
    settled = {}
    switching = True

    # settle both curves and look for VDD/2
    for direction, (inputs, outputs) in curves.items():
        if not np.min(outputs) <= vdd / 2 <= np.max(outputs):
            switching = False
            notes.append(f"the output never crosses VDD/2 on the {direction} ramp")
        trend = (-1.0 if sense == "inverting" else 1.0) * (1.0 if direction == "rising" else -1.0)
        envelope, moved = settle(outputs, vdd, trend)
        settled[direction] = (inputs, envelope)
        if moved > SMOOTHED:
            notes.append(f"the {direction} curve runs backwards by up to {1000 * moved:.1f} mV")

    # measure both lobes
    sides = []
    lobes = []
    for name, first, second, slope, outer, sign in LOBES[sense]:
        side, reason = lobe(settled[first], settled[second], slope, outer, sign, vdd)
        sides.append(side)
        lobes.append(f"{name} lobe {1000 * side:.2f} mV" + (f", {reason}" if reason else ""))
    return (min(sides) if switching else 0.0), lobes + notes


# Vectors checked, disagreements and problems of one folder
def check(folder):
    if not os.path.isdir(folder):
        raise Problem(f"{folder} does not exist or is not a folder")
    vdd, vectors = read_vectors(folder)

    # compare each vector
    checked = 0
    disagreements = []
    problems = 0
    for name, sense, tcl in vectors:
        try:
            curves = {direction: read_curve(folder, name, direction) for direction in ("rising", "falling")}
        except Problem as problem:
            complain(problem)
            problems += 1
            continue
        snm, notes = measure(curves, sense, vdd)
        numpy_mv = 1000.0 * snm
        difference = numpy_mv - tcl
        line = (f"{folder} {name}: Tcl {tcl:.2f} mV, numpy {numpy_mv:.2f} mV,"
                f" difference {millivolts(difference)} mV")
        if abs(difference) > LIMIT_MV:
            line += f", more than {LIMIT_MV:g} mV"
            disagreements.append(f"{folder} {name}")
        say(f"{line} ({'; '.join(notes)})")
        checked += 1
    return checked, disagreements, problems


def main(folders):
    if not folders:
        complain(USAGE)
        return 1

    # check each folder
    checked = 0
    disagreements = []
    problems = 0
    for folder in folders:
        try:
            count, disagreeing, failures = check(folder)
        except Problem as problem:
            complain(problem)
            problems += 1
            continue
        checked += count
        disagreements += disagreeing
        problems += failures

    # sum up
    if disagreements:
        complain(f"{len(disagreements)} of {checked} vectors disagree by more than {LIMIT_MV:g} mV: "
                 + ", ".join(disagreements))
    if disagreements or problems or not checked:
        complain(f"failed: {plural(checked, 'vector')} checked, {len(disagreements)} disagreeing,"
                 f" {plural(problems, 'problem')}")
        return 1
    say(f"snm_check: {plural(checked, 'vector')} in {plural(len(folders), 'folder')}"
        f" {'agrees' if checked == 1 else 'agree'} within {LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
