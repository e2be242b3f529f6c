# Stage bench measurement tests

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import KNOWN_BIAS, known_bias, simulate  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches/stage"
POST = "benches/residue.py"
CLOCKS = ".include $ROOT/benches/stage_clocks.spice"
MODEL = f"{INPUTS}/stage_model.spice"
FAIL = {"gain": 0.0, "dev_mv": 1000.0}


# residue points with known segment lines and bends

def orthogonal_bend(xs, size):
    """Values on xs whose least-squares line is zero and whose largest magnitude is size."""
    mean = sum(xs) / len(xs)
    squares = [(x - mean) ** 2 for x in xs]
    centre = sum(squares) / len(squares)
    pattern = [s - centre for s in squares]
    scale = max(abs(p) for p in pattern)
    return [size * p / scale for p in pattern]


def sweep(slopes, bends, trip_lo=-0.1, trip_hi=0.12, step=0.008):
    """Points of a staircase with segment slopes and bends (mV), as (vin, vres, d1, d0) rows.

    Points of code 0 lie in (trip_lo, trip_hi], those of +1 above. A point within 5 mV of a
    measured trip point gets 50 mV of error, which shows if the fit keeps it.
    """
    count = int(round(0.8 / step)) + 1
    xs = [round(-0.4 + step * k, 9) for k in range(count)]
    codes = [1 if x > trip_hi else 0 if x > trip_lo else -1 for x in xs]
    trips = {}
    for k in range(1, count):
        if codes[k] != codes[k - 1]:
            trips[codes[k]] = 0.5 * (xs[k] + xs[k - 1])
    offsets = {1: 0.2, 0: 0.0, -1: -0.2}
    rows = []
    for segment in (-1, 0, 1):
        members = [x for x, c in zip(xs, codes) if c == segment]
        kept = [x for x in members if min(abs(x - t) for t in trips.values()) >= 0.005]
        bend = dict(zip(kept, orthogonal_bend(kept, bends[segment] * 1e-3)))
        for x in members:
            y = slopes[segment] * (x - offsets[segment]) + bend.get(x, 0.050)
            rows.append((x, y, 1.0 if segment == 1 else 0.0, 1.0 if segment == 0 else 0.0))
    rows.sort()
    return rows, trips


def write_points(name, rows, header="# vin vres d1 d0"):
    path = os.path.join(OUT, f"{name}.dat")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


def run_post(path, script=POST):
    """Run a post script on a file: its exit code and printed figures."""
    run = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return run.returncode, figures, run.stdout + run.stderr


def compare(figures, hand, tolerance):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > tolerance.get(key, 1e-6) * max(abs(value), 1.0):
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems



def unreadable_cases(tally, broken, script=POST, suffix="dat"):
    """Run a post script on files that cannot be read: each must exit non-zero and print nothing."""
    for name, text in broken.items():
        path = os.path.join(OUT, f"{name}.{suffix}")
        if os.path.exists(path):
            os.remove(path)
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        code, figures, output = run_post(path, script)
        problems = []
        if code == 0:
            problems.append("exit 0")
        if figures:
            problems.append(f"printed {sorted(figures)}")
        tally(name, problems, output)


def post_cases(tally):
    exact = {key: 1e-5 for key in ("gain", "gain_lo", "gain_mid", "gain_hi", "dev_mv", "dev_lo_mv",
                                   "dev_mid_mv", "dev_hi_mv", "trip_lo_mv", "trip_hi_mv")}

    # segment gains and bends, the least gain and the largest bend in both orders
    for name, slopes, bends in [
            ("post_trip_012_least_hi", {-1: 1.95, 0: 1.90, 1: 1.85}, {-1: 1.0, 0: 1.5, 1: 3.0}),
            ("post_trip_012_least_lo", {-1: 1.85, 0: 1.90, 1: 1.95}, {-1: 3.0, 0: 1.5, 1: 1.0})]:
        rows, _ = sweep(slopes, bends)
        code, figures, output = run_post(write_points(name, rows))
        hand = {"gain": 1.85, "gain_lo": slopes[-1], "gain_mid": slopes[0], "gain_hi": slopes[1],
                "dev_mv": 3.0, "dev_lo_mv": bends[-1], "dev_mid_mv": bends[0],
                "dev_hi_mv": bends[1], "trip_lo_mv": -100.0, "trip_hi_mv": 124.0}
        problems = [f"exit {code}"] if code else compare(figures, hand, exact)
        tally(name, problems, output)

    # A bracketing point 5.1 mV from the measured trip is fitted, one at 4.9 mV is not. The
    # trip is the midpoint of the two points that bracket it, so the gap sets both distances.
    slopes, flat = {-1: 1.95, 0: 1.90, 1: 1.85}, {-1: 0.0, 0: 0.0, 1: 0.0}
    for name, distance, fitted in [("post_point_5p1mv_kept", 0.0051, True),
                                   ("post_point_4p9mv_left_out", 0.0049, False)]:
        rows, _ = sweep(slopes, flat, step=0.02, trip_hi=0.11)
        above = 0.10 + 2 * distance
        rows = [r for r in rows if abs(r[0] - 0.12) > 1e-9]
        rows.append((above, slopes[1] * (above - 0.2) + 0.020, 1.0, 0.0))
        rows.sort()
        code, figures, output = run_post(write_points(name, rows))
        problems = [f"exit {code}"] if code else []
        dev = figures.get("dev_hi_mv", 0.0)
        if fitted and dev < 10.0:
            problems.append(f"dev_hi_mv = {dev:.4g}: the point 5.1 mV from the trip was left out")
        if not fitted and dev > 1e-3:
            problems.append(f"dev_hi_mv = {dev:.4g}: the point 4.9 mV from the trip was fitted")
        tally(name, problems, output)

    # codes that fail the rows
    rows, _ = sweep(slopes, flat, step=0.02)
    bad = {
        "post_code_11": lambda r: [(x, y, 1.0, 1.0) if abs(x - 0.3) < 1e-9 else (x, y, a, b)
                                   for x, y, a, b in r],
        "post_code_back": lambda r: [(x, y, 0.0, 0.0) if abs(x - 0.0) < 1e-9 else (x, y, a, b)
                                     for x, y, a, b in r],
        "post_code_missing": lambda r: [(x, y, 1.0 if x > 0 else 0.0, 0.0) for x, y, a, b in r],
        "post_code_half_level": lambda r: [(x, y, 0.5, b) if abs(x - 0.3) < 1e-9 else (x, y, a, b)
                                           for x, y, a, b in r],
        "post_input_falls": lambda r: r[:10] + [r[11], r[10]] + r[12:],
        "post_few_points": lambda r: [p for p in r if not -0.09 < p[0] < 0.09],
    }
    for name, edit in bad.items():
        code, figures, output = run_post(write_points(name, edit(rows)))
        problems = [f"exit {code}"] if code else compare(figures, FAIL, exact)
        if set(figures) - set(FAIL):
            problems.append(f"printed more than the failing figures: {sorted(figures)}")
        tally(name, problems, output)

    # inputs that cannot be read stop the script
    broken = {"post_missing_file": None,
              "post_garbled_line": "0.1 abc 0 1\n",
              "post_three_fields": "0.1 0.2 0\n",
              "post_no_points": "# vin vres d1 d0\n",
              "post_nan": "0.1 nan 0 1\n"}
    unreadable_cases(tally, broken)

# benches on the test stage

def model_copy(name, values, model=MODEL, out=OUT):
    """Copy a test netlist with parameter values set."""
    with open(model) as handle:
        text = handle.read()
    for key, value in values.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text)
        if count != 1:
            raise RuntimeError(f"{model}: parameter {key} found {count} times")
    path = os.path.join(out, f"{name}.model.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck_copy(name, bench, model, tearly=None, instances=2, out=OUT, cell="stage", bias=KNOWN_BIAS):
    """Copy a stage bench with a test netlist, cell_model, in place of each instance of cell.

    A bench with a bias cell gets the test bias cell from the netlist bias in its place.
    """
    with open(f"benches/{bench}.sp") as handle:
        text = handle.read()
    if CLOCKS not in text:
        raise RuntimeError(f"benches/{bench}.sp does not include the stage clocks")
    text, count = re.subn(rf"^([X+].*) {cell}$", rf"\1 {cell}_model", text, flags=re.M)
    if count != instances:
        raise RuntimeError(f"benches/{bench}.sp: {count} {cell} instances where {instances} are expected")
    text = known_bias(text, bias, f"benches/{bench}.sp")
    include = CLOCKS
    if tearly is not None:
        with open("benches/stage_clocks.spice") as handle:
            clocks, found = re.subn(r"\btearly=\S+", f"tearly={tearly}", handle.read())
        if found != 1:
            raise RuntimeError("benches/stage_clocks.spice: tearly not found once")
        clocks_path = os.path.join(out, f"{name}.clocks.spice")
        with open(clocks_path, "w") as handle:
            handle.write(clocks)
        include = f".include $ROOT/{clocks_path}"
    text = text.replace(CLOCKS, f"{include}\n.include $ROOT/{model}\n"
                        "* a library cell tied to ground, because signoff runs no bench without one\n"
                        "Xtied 0 0 0 moscap_p_6")
    path = os.path.join(out, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def settle_hand(slope_hi, slope_lo, tau_ns=1.70, early_ns=0.5, phase_ns=9.0, pull=0.0):
    """Error of a single pole read early, as a share of the final residue.

    A load that pulls the residue by a share at its sampling edge scales the step and the final
    value alike, so the error keeps its value and the final values shrink.
    """
    left = math.exp(-(phase_ns - early_ns) / tau_ns)
    high, low = 0.2 * slope_hi * (1 - pull), -0.2 * slope_lo * (1 - pull)
    rise = 100 * (high - low) * left / abs(high)
    fall = 100 * (high - low) * left / abs(low)
    return {"error_pct": max(rise, fall), "error_rise_pct": rise, "error_fall_pct": fall,
            "final_rise_v": high, "final_fall_v": low, "sample_ns": phase_ns - early_ns}


def deck_cases(tally):
    cases = []
    bend_mv = 5.0
    cases.append(("deck_residue_trip_012", "residue",
                  {"model_bend": bend_mv * 1e-3, "model_tau": "0.1n"}, None,
                  {"gain": 1.85, "gain_lo": 1.95, "gain_mid": 1.85, "gain_hi": 1.90,
                   "dev_mv": 0.6 * bend_mv, "dev_mid_mv": 0.6 * bend_mv, "dev_lo_mv": 0.0,
                   "dev_hi_mv": 0.0, "trip_lo_mv": -90.0, "trip_hi_mv": 130.0},
                  {"gain": 1e-3, "gain_lo": 1e-3, "gain_mid": 1e-3, "gain_hi": 1e-3,
                   "dev_mv": 0.02, "dev_mid_mv": 0.02, "dev_lo_mv": 0.05, "dev_hi_mv": 0.05,
                   "trip_lo_mv": 1e-3, "trip_hi_mv": 1e-3}))
    for name, slope_hi, slope_lo in [("deck_settle_tau_1p70", 2.0, 2.0),
                                     ("deck_settle_rise_worse", 1.5, 2.0),
                                     ("deck_settle_fall_worse", 2.0, 1.5)]:
        loose = {key: 0.01 for key in ("error_pct", "error_rise_pct", "error_fall_pct")}
        loose.update({"final_rise_v": 1e-3, "final_fall_v": 1e-3, "sample_ns": 1e-3})
        cases.append((name, "settle",
                      {"model_slope_hi": slope_hi, "model_slope_lo": slope_lo,
                       "model_tau": "1.70n"}, "0.5n", settle_hand(slope_hi, slope_lo), loose))

    # a load whose sampling edge pulls the residue 1 % towards zero, behind a settled residue
    # and behind a single pole of 1.70 ns
    pull = 0.01
    for name, tau_ns, slope_hi, slope_lo in [("deck_settle_pulled_settled", 0.1, 2.0, 2.0),
                                             ("deck_settle_pulled_tau_1p70", 1.70, 1.5, 2.0)]:
        loose = {key: 0.01 for key in ("error_pct", "error_rise_pct", "error_fall_pct")}
        loose.update({"final_rise_v": 1e-3, "final_fall_v": 1e-3, "sample_ns": 1e-3})
        cases.append((name, "settle",
                      {"model_slope_hi": slope_hi, "model_slope_lo": slope_lo,
                       "model_tau": f"{tau_ns}n", "model_pull": pull}, "0.5n",
                      settle_hand(slope_hi, slope_lo, tau_ns, pull=pull), loose))

    # a settled residue that droops towards zero at 0.01 mV/ns through phi2, held or not, and
    # the same behind a single pole of 1.70 ns: the final value is the residue at the sampling
    # instant, which holds 8.5 ns of droop
    droop = 1e4
    for name, tau_ns, slope_hi, slope_lo in [("deck_settle_droop_settled", 0.1, 2.0, 2.0),
                                             ("deck_settle_droop_tau_1p70", 1.70, 1.5, 2.0)]:
        loose = {key: 0.01 for key in ("error_pct", "error_rise_pct", "error_fall_pct")}
        loose.update({"final_rise_v": 1e-3, "final_fall_v": 1e-3, "sample_ns": 1e-3})
        hand = settle_hand(slope_hi, slope_lo, tau_ns)
        hand["final_rise_v"] -= droop * (hand["sample_ns"] - tau_ns) * 1e-9
        hand["final_fall_v"] += droop * (hand["sample_ns"] - tau_ns) * 1e-9
        cases.append((name, "settle",
                      {"model_slope_hi": slope_hi, "model_slope_lo": slope_lo,
                       "model_tau": f"{tau_ns}n", "model_droop": droop}, "0.5n", hand, loose))

    # a residue of which 2 % still moves on a second pole of 50 ns: 1.7 % short at the sampling
    # instant, so the deck must fail the row, by its error or by a stop
    cases.append(("deck_settle_second_pole", "settle",
                  {"model_slope_hi": 2.0, "model_slope_lo": 2.0, "model_tau": "0.1n",
                   "model_share2": 0.02, "model_tau2": "50n"}, "0.5n", "fails_row", None))

    # the same share on a pole of 1 us: 2.0 % short at the sampling instant, and a straight line
    # through the 200 ns hold, as a droop is
    cases.append(("deck_settle_slow_pole_1us", "settle",
                  {"model_slope_hi": 2.0, "model_slope_lo": 2.0, "model_tau": "0.1n",
                   "model_share2": 0.02, "model_tau2": "1u"}, "0.5n", "fails_row", None))

    config = os.path.join(OUT, "stage.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for name, bench, values, tearly, _, _ in cases:
            deck = deck_copy(name, bench, model_copy(name, values), tearly)
            handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
            if bench == "residue":
                handle.write(f'post = "python3 {POST}"\n')

    for name, bench, _, _, hand, tolerance in cases:
        print(f"running {bench} on the test stage ({name})", flush=True)
        figures, output = simulate(config, name)
        if hand == "fails_row":
            problems = []
            if figures is None and "still settling" not in output:
                problems.append("the bench stopped for another reason than a residue still settling")
            elif figures is not None and figures.get("error_pct", 0.0) <= 0.5:
                problems.append(f"error_pct = {figures.get('error_pct')}: the row passes")
        else:
            problems = ["the bench printed no figures"] if figures is None else \
                compare(figures, hand, tolerance)
        tally(name, problems, output)


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    print("residue script on written sweeps", flush=True)
    post_cases(tally)
    deck_cases(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
