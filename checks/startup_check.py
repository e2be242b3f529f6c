# Start-up time against the bias_startup row, from signoff sim logs

import math
import re
import sys
import tomllib

LIMITS = "signoff/tomecells.limits.toml"
ROW = "bias_startup"
FIGURE = "settle_us"


class Unreadable(Exception):
    pass


def bound(path=LIMITS):
    """Give the row's max from the locked limits."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == ROW and "max" in spec:
            return float(spec["max"])
    raise Unreadable(f"{path}: no max for {ROW}")


def settle_times(path):
    """Give (run, settle_us) for each figure line of a signoff sim log."""
    try:
        text = open(path).read()
    except OSError as problem:
        raise Unreadable(f"{path}: {problem.strerror}")
    found = []
    for line in text.splitlines():
        head, colon, figures = line.partition(": ")
        if not colon or " " not in head or "=" not in figures:
            continue
        match = re.search(rf"(?:^|, ){FIGURE}=(\S+?)(?:,|$)", figures)
        if not match:
            raise Unreadable(f"{path}: {head} prints no {FIGURE}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise Unreadable(f"{path}: {head} prints {FIGURE}={match.group(1)}")
        if not math.isfinite(value):
            raise Unreadable(f"{path}: {head} prints {FIGURE}={match.group(1)}")
        found.append((head, value))
    if not found:
        raise Unreadable(f"{path}: no figure line")
    return found


def main(argv):
    if len(argv) < 2:
        print("usage: startup_check.py SIM_LOG ...", file=sys.stderr)
        return 2
    try:
        limit = bound()
        runs = [run for path in argv[1:] for run in settle_times(path)]
    except (Unreadable, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"startup check: {problem}")
        return 1
    failed = 0
    for head, value in runs:
        ok = 0 <= value <= limit
        failed += not ok
        print(f"startup check: {head} {FIGURE} = {value:g} us, {'within' if ok else 'over'} the {limit:g} us of {ROW}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
