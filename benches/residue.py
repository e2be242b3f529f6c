# Residue segment fits

import math
import os
import sys

EXCLUDE_V = 0.005
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8
MIN_POINTS = 3

# A missing, out-of-order or invalid code is a failure of the stage, not of the bench, so it
# prints figures that fail both rows instead of printing nothing.
FAIL_GAIN, FAIL_DEV_MV = 0.0, 1000.0
SEGMENTS = {(1, 0): 1, (0, 1): 0, (0, 0): -1}
NAMES = {-1: "lo", 0: "mid", 1: "hi"}


class Unreadable(Exception):
    pass


class BadCodes(Exception):
    pass


def read_points(path):
    """Give (vin, vres, d1, d0) tuples from the bench's data file."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 4:
                raise Unreadable(f"{path}:{number}: {len(fields)} fields where 4 are expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise Unreadable(f"{path}:{number}: not a number: {text}")
            if not all(math.isfinite(value) for value in values):
                raise Unreadable(f"{path}:{number}: not finite: {text}")
            points.append(tuple(values))
    if not points:
        raise Unreadable(f"{path}: no points")
    return points


def logic(level, name, vin):
    if level <= LOGIC_LOW:
        return 0
    if level >= LOGIC_HIGH:
        return 1
    raise BadCodes(f"{name} = {level:.3f} vdd at vin = {vin:+.4f} V is neither low nor high")


def segment_of(point):
    vin, _, d1, d0 = point
    code = (logic(d1, "d1", vin), logic(d0, "d0", vin))
    if code not in SEGMENTS:
        raise BadCodes(f"code {code[0]}{code[1]} at vin = {vin:+.4f} V is no output of the sub-ADC")
    return SEGMENTS[code]


def trip_points(points, segments):
    """Check the codes rise -1, 0, +1 with the input, and give the two measured trip points."""
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise BadCodes(f"input does not rise: {before[0]:+.4f} V then {after[0]:+.4f} V")
    for want in (-1, 0, 1):
        if want not in segments:
            raise BadCodes(f"code of segment {NAMES[want]} never appears")
    trips = {}
    for k in range(1, len(points)):
        low, high = segments[k - 1], segments[k]
        if high < low:
            raise BadCodes(f"code falls from {low:+d} to {high:+d} at vin = {points[k][0]:+.4f} V")
        if high > low:
            if high - low != 1:
                raise BadCodes(f"code jumps from {low:+d} to {high:+d} at vin = {points[k][0]:+.4f} V")
            trips[high] = 0.5 * (points[k - 1][0] + points[k][0])
    return trips[0], trips[1]


def fit(xs, ys):
    """Least-squares line: slope, intercept and the largest absolute residual."""
    n = len(xs)
    xm, ym = sum(xs) / n, sum(ys) / n
    sxx = sum((x - xm) ** 2 for x in xs)
    slope = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sxx
    intercept = ym - slope * xm
    worst = max(abs(y - intercept - slope * x) for x, y in zip(xs, ys))
    return slope, intercept, worst


def figures(points):
    """Give the printed figures of one sweep, or raise BadCodes."""
    segments = [segment_of(point) for point in points]
    trip_lo, trip_hi = trip_points(points, segments)
    gains, devs, counts = {}, {}, {}
    for segment in (-1, 0, 1):
        kept = [(p[0], p[1]) for p, s in zip(points, segments)
                if s == segment and abs(p[0] - trip_lo) >= EXCLUDE_V and abs(p[0] - trip_hi) >= EXCLUDE_V]
        if len(kept) < MIN_POINTS:
            raise BadCodes(f"segment {NAMES[segment]} keeps {len(kept)} points, fewer than {MIN_POINTS}")
        slope, _, worst = fit([x for x, _ in kept], [y for _, y in kept])
        gains[segment], devs[segment], counts[segment] = slope, worst * 1e3, len(kept)
    out = {"gain": min(gains.values()), "dev_mv": max(devs.values())}
    for segment in (-1, 0, 1):
        out[f"gain_{NAMES[segment]}"] = gains[segment]
    for segment in (-1, 0, 1):
        out[f"dev_{NAMES[segment]}_mv"] = devs[segment]
    out["trip_lo_mv"] = trip_lo * 1e3
    out["trip_hi_mv"] = trip_hi * 1e3
    out["points"] = sum(counts.values())
    return out


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "residue.dat")
    try:
        points = read_points(path)
    except Unreadable as problem:
        print(f"residue.py: {problem}", file=sys.stderr)
        return 1
    try:
        out = figures(points)
    except BadCodes as problem:
        print(f"residue.py: {problem}")
        out = {"gain": FAIL_GAIN, "dev_mv": FAIL_DEV_MV}
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
