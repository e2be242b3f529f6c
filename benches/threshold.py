# Sub-ADC trip points from the search record

import math
import os
import sys

LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8
TOLERANCE_V = 20e-6
PARAMETERS = ("ideal_v", "step_v", "steps")

# A comparator that never trips in its search range, or an invalid code, is a failure of the
# stage, so it prints errors that fail the row instead of printing nothing.
FAIL_MV = 1000.0
NAMES = {1: "hi", 0: "lo"}


class Unreadable(Exception):
    pass


class BadCodes(Exception):
    pass


def read_record(path):
    """Give the header parameters and the (cycle, upper, vin, d1, d0) rows of the record."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    parameters, rows = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                key, _, value = text[1:].partition("=")
                if key.strip() in PARAMETERS:
                    try:
                        parameters[key.strip()] = float(value)
                    except ValueError:
                        raise Unreadable(f"{path}:{number}: not a number: {text}")
                continue
            fields = text.split()
            if len(fields) != 5:
                raise Unreadable(f"{path}:{number}: {len(fields)} fields where 5 are expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise Unreadable(f"{path}:{number}: not a number: {text}")
            if not all(math.isfinite(value) for value in values):
                raise Unreadable(f"{path}:{number}: not finite: {text}")
            if values[1] not in (0.0, 1.0):
                raise Unreadable(f"{path}:{number}: comparator flag {fields[1]} is neither 0 nor 1")
            rows.append(tuple(values))
    for key in PARAMETERS:
        if key not in parameters or not math.isfinite(parameters[key]):
            raise Unreadable(f"{path}: no {key} in the header")
    if parameters["step_v"] <= 0 or parameters["steps"] < 1:
        raise Unreadable(f"{path}: step_v and steps must be positive")
    if not rows:
        raise Unreadable(f"{path}: no decisions")
    return parameters, rows


def logic(level, name, vin):
    if level <= LOGIC_LOW:
        return 0
    if level >= LOGIC_HIGH:
        return 1
    raise BadCodes(f"{name} = {level:.3f} vdd at vin = {vin:+.5f} V is neither low nor high")


def above(row):
    """Whether the comparator under test saw vin above its trip."""
    _, upper, vin, d1, d0 = row
    code = (logic(d1, "d1", vin), logic(d0, "d0", vin))
    if code == (1, 1):
        raise BadCodes(f"code 11 at vin = {vin:+.5f} V is no output of the sub-ADC")
    return code[0] == 1 if upper else code != (0, 0)


def search(rows, start, first_step, steps):
    """Check one comparator's search followed its decisions, and give its trip error in V."""
    if len(rows) != steps:
        raise Unreadable(f"{len(rows)} decisions where {steps} are expected")
    if abs(rows[0][2] - start) > TOLERANCE_V:
        raise Unreadable(f"search starts at {rows[0][2]:+.6f} V, not at {start:+.6f} V")
    decisions = [above(row) for row in rows]
    step = first_step
    for row, decision, following in zip(rows, decisions, rows[1:]):
        expected = row[2] - step if decision else row[2] + step
        if abs(following[2] - expected) > TOLERANCE_V:
            raise Unreadable(f"vin {following[2]:+.6f} V after {row[2]:+.6f} V, where the "
                             f"decision gives {expected:+.6f} V")
        step /= 2
    if all(decisions):
        return -FAIL_MV * 1e-3
    if not any(decisions):
        return FAIL_MV * 1e-3
    last = rows[-1][2] - step if decisions[-1] else rows[-1][2] + step
    return last - start


def worst(errors):
    """The signed error of largest magnitude, the upper comparator on a tie."""
    return max(errors, key=abs)


def figures(parameters, rows):
    ideal, first_step = parameters["ideal_v"], parameters["step_v"]
    steps = int(round(parameters["steps"]))
    errors = {}
    for upper, start in ((1, ideal), (0, -ideal)):
        mine = sorted((row for row in rows if row[1] == upper), key=lambda row: row[0])
        try:
            errors[upper] = search(mine, start, first_step, steps)
        except Unreadable as problem:
            raise Unreadable(f"{NAMES[upper]} comparator: {problem}")
    out = {"error_mv": worst([errors[1], errors[0]]) * 1e3,
           "error_hi_mv": errors[1] * 1e3, "error_lo_mv": errors[0] * 1e3}
    out["trip_hi_mv"] = (ideal + errors[1]) * 1e3
    out["trip_lo_mv"] = (-ideal + errors[0]) * 1e3
    return out


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "threshold.dat")
    try:
        parameters, rows = read_record(path)
        out = figures(parameters, rows)
    except Unreadable as problem:
        print(f"threshold.py: {problem}", file=sys.stderr)
        return 1
    except BadCodes as problem:
        print(f"threshold.py: {problem}")
        out = {"error_mv": FAIL_MV}
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
