# Bias tap currents and their spread

import math
import os
import sys

TAPS = 4
SUPPLY_RANGE = (1.08, 1.32)
RUNS = ("own", "low", "high")

# A tap under this current is off, whatever its neighbours do, and the record is refused.
OFF_UA = 0.1


class Unreadable(Exception):
    pass


def data_rows(path):
    """Give (place, text, fields) for each line of a record that is neither blank nor a comment."""
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text and not text.startswith("#"):
                yield f"{path}:{number}", text, text.split()


def add_tap(currents, place, text, tap, current):
    """Put one finite tap current into currents, refusing a repeated or unknown tap."""
    if not math.isfinite(current):
        raise Unreadable(f"{place}: not finite: {text}")
    if tap in currents or not 1 <= tap <= TAPS:
        raise Unreadable(f"{place}: tap {tap} is repeated or unknown")
    currents[tap] = current


def read_record(path):
    """Give the four tap currents in uA, in tap order."""
    currents = {}
    for place, text, fields in data_rows(path):
        if len(fields) != 2:
            raise Unreadable(f"{place}: {len(fields)} fields where 2 are expected")
        try:
            tap, current = int(fields[0]), float(fields[1])
        except ValueError:
            raise Unreadable(f"{place}: not a tap and a number: {text}")
        add_tap(currents, place, text, tap, current)
    if len(currents) != TAPS:
        raise Unreadable(f"{path}: {len(currents)} taps where {TAPS} are expected")
    return [currents[tap] for tap in range(1, TAPS + 1)]


def deviations(currents):
    """Give each tap's signed deviation from the mean of all taps, in % of that mean."""
    for tap, current in enumerate(currents, 1):
        if not current > OFF_UA:
            raise Unreadable(f"tap {tap} carries {current:g} uA, so it is off")
    mean = sum(currents) / len(currents)
    return [100.0 * (current - mean) / mean for current in currents]


def farthest(values):
    """Give the signed value of largest magnitude; the first one wins a tie."""
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def read_supply_record(path):
    """Give {run: [four tap currents]} for the runs own, low and high."""
    runs = {}
    for place, text, fields in data_rows(path):
        if len(fields) != 4 or fields[0] not in RUNS:
            raise Unreadable(f"{place}: not a run, a supply, a tap and a current: {text}")
        try:
            supply, tap, current = float(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise Unreadable(f"{place}: not a supply, a tap and a number: {text}")
        if not math.isfinite(supply):
            raise Unreadable(f"{place}: not finite: {text}")
        run = runs.setdefault(fields[0], (supply, {}))
        if supply != run[0]:
            raise Unreadable(f"{place}: run {fields[0]} changes its supply")
        add_tap(run[1], place, text, tap, current)
    for name in RUNS:
        if name not in runs:
            raise Unreadable(f"{path}: no run {name}")
        if len(runs[name][1]) != TAPS:
            raise Unreadable(f"{path}: {len(runs[name][1])} taps in run {name} where {TAPS} are expected")
    for name, supply in zip(("low", "high"), SUPPLY_RANGE):
        if abs(runs[name][0] - supply) > 1e-9:
            raise Unreadable(f"{path}: run {name} is at {runs[name][0]:g} V, not {supply:g} V")
    return {name: [runs[name][1][tap] for tap in range(1, TAPS + 1)] for name in RUNS}


def supply_changes(runs):
    """Give each tap's change from the low to the high end of the supply range, in % of its
    current at the corner's own supply."""
    changes = []
    for tap, (nominal, low, high) in enumerate(zip(runs["own"], runs["low"], runs["high"]), 1):
        if not min(nominal, low, high) > OFF_UA:
            raise Unreadable(f"tap {tap} is off in one of the runs")
        changes.append(100.0 * abs(high - low) / nominal)
    return changes


def main_supply(path):
    try:
        changes = supply_changes(read_supply_record(path))
    except Unreadable as problem:
        print(f"bias.py: {problem}", file=sys.stderr)
        return 1
    for tap, change in enumerate(changes, 1):
        print(f"tap{tap}_change_pct = {change:.6g}")
    print(f"tap_change_pct = {max(changes):.6g}")
    return 0


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) > 1 and argv[1] == "supply":
        return main_supply(argv[2] if len(argv) > 2 else os.path.join(folder, "bias_supply.dat"))
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "bias.dat")
    try:
        currents = read_record(path)
        spread = deviations(currents)
    except Unreadable as problem:
        print(f"bias.py: {problem}", file=sys.stderr)
        return 1
    for tap, (current, deviation) in enumerate(zip(currents, spread), 1):
        print(f"tap{tap}_ua = {current:.6g}")
        print(f"tap{tap}_dev_pct = {deviation:.6g}")
    print(f"tap_dev_pct = {farthest(spread):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
