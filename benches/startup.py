# Bias start-up time from the ramp records

import math
import os
import sys

TAPS = 4
BAND = 0.01

# A final current outside this factor of the design value is no running loop, and a cell that
# does not start prints a settling time that fails the row instead of printing nothing.
FINAL_FACTOR = 2.0
FAIL_US = 1000.0
HEADER = ["design_ua", "ramp_us"] + [f"final{tap}_ua" for tap in range(1, TAPS + 1)] \
    + [f"slow{tap}_ua" for tap in range(1, TAPS + 1)]


class Unreadable(Exception):
    pass


class NoStart(Exception):
    pass


def number(path, number_, text):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{path}:{number_}: not a number: {text}")
    if not math.isfinite(value):
        raise Unreadable(f"{path}:{number_}: not finite: {text}")
    return value


def read_header(path):
    """Give the design value, the ramp time, and the final and slow-ramp currents."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    header = {}
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            key, equals, value = text.lstrip("#").partition("=")
            if not text.startswith("#") or not equals or key.strip() not in HEADER:
                raise Unreadable(f"{path}:{count}: not a header line: {text}")
            header[key.strip()] = number(path, count, value.strip())
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise Unreadable(f"{path}: no {', '.join(missing)}")
    if header["design_ua"] <= 0 or header["ramp_us"] <= 0:
        raise Unreadable(f"{path}: design_ua and ramp_us must be positive")
    return header


def read_ramp(path):
    """Give the (time in us, tap currents in uA) rows of the timing run."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["time"] + [f"tap{tap}" for tap in range(1, TAPS + 1)]:
        raise Unreadable(f"{path}: the first line does not name time and the {TAPS} taps")
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != TAPS + 1:
            raise Unreadable(f"{path}:{count}: {len(fields)} fields where {TAPS + 1} are expected")
        values = [number(path, count, field) for field in fields]
        if rows and values[0] * 1e6 < rows[-1][0]:
            raise Unreadable(f"{path}:{count}: time runs backwards")
        rows.append((values[0] * 1e6, values[1:]))
    if len(rows) < 2:
        raise Unreadable(f"{path}: fewer than two samples")
    return rows


def check_final(header):
    """Refuse final currents that are not those of a running loop."""
    design = header["design_ua"]
    for tap in range(1, TAPS + 1):
        final = header[f"final{tap}_ua"]
        if not design / FINAL_FACTOR <= final <= design * FINAL_FACTOR:
            raise NoStart(f"tap {tap} runs at {final:g} uA, outside {design / FINAL_FACTOR:g} to "
                          f"{design * FINAL_FACTOR:g} uA around the design value")


def slow_deviation(header):
    """Give the slow ramp's largest signed deviation from the final currents, in %."""
    worst = 0.0
    for tap in range(1, TAPS + 1):
        final, slow = header[f"final{tap}_ua"], header[f"slow{tap}_ua"]
        deviation = 100.0 * (slow - final) / final
        if abs(deviation) > abs(worst):
            worst = deviation
    return worst


def error(currents, finals):
    return max(abs(current - final) / final for current, final in zip(currents, finals))


def settle_time(rows, finals, ramp_us):
    """Give the time from the end of the ramp until every tap stays within the band."""
    if rows[-1][0] < ramp_us:
        raise Unreadable(f"the timing run ends at {rows[-1][0]:g} us, before the ramp ends at {ramp_us:g} us")
    if error(rows[-1][1], finals) > BAND:
        raise NoStart(f"a tap is still outside {100 * BAND:g} % of its final current at {rows[-1][0]:g} us")
    settled = ramp_us
    for (t0, c0), (t1, c1) in zip(rows, rows[1:]):
        e0, e1 = error(c0, finals), error(c1, finals)
        if e1 > BAND and t1 > settled:
            settled = t1
        elif e0 > BAND >= e1 and t1 > ramp_us:
            # crossing into the band, interpolated
            crossing = t0 + (t1 - t0) * (e0 - BAND) / (e0 - e1)
            settled = max(settled, crossing)
    return settled - ramp_us


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header_path = argv[1] if len(argv) > 1 else os.path.join(folder, "startup.dat")
    ramp_path = argv[2] if len(argv) > 2 else os.path.join(folder, "startup_ramp.dat")
    try:
        header = read_header(header_path)
        rows = read_ramp(ramp_path)
    except Unreadable as problem:
        print(f"startup.py: {problem}", file=sys.stderr)
        return 1
    finals = [header[f"final{tap}_ua"] for tap in range(1, TAPS + 1)]
    slow = slow_deviation(header)
    try:
        check_final(header)
        if abs(slow) > 100 * BAND:
            raise NoStart(f"the 1 ms ramp ends {slow:+.3g} % away from the final currents")
        settle = settle_time(rows, finals, header["ramp_us"])
    except NoStart as problem:
        print(f"startup.py: {problem}")
        settle = FAIL_US
    except Unreadable as problem:
        print(f"startup.py: {problem}", file=sys.stderr)
        return 1
    print(f"final_ua = {min(finals):.6g}")
    print(f"slow_dev_pct = {slow:.6g}")
    print(f"settle_us = {settle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
