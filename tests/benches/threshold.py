# Threshold bench measurement tests

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import simulate  # noqa: E402
from stage import OUT, deck_copy, model_copy, unreadable_cases  # noqa: E402
from stage import run_post as stage_post  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
POST = "benches/threshold.py"
MODEL = f"{INPUTS}/subadc_model.spice"
IDEAL, FIRST_STEP, STEPS = 0.1, 0.0512, 8
HEADER = f"# ideal_v = {IDEAL}\n# step_v = {FIRST_STEP}\n# steps = {STEPS}\n"
RESOLUTION_MV = 1e3 * FIRST_STEP / 2 ** (STEPS - 1)


# search records of a sub-ADC with known trips

def record(trip_hi, trip_lo, nudge=None):
    """Rows of the bench's search against ideal comparators, as (cycle, upper, vin, d1, d0).

    nudge, a (comparator, step, volts) triple, moves one input off its search.
    """
    def code(vin):
        d1 = vin > trip_hi
        return d1, not d1 and vin > trip_lo

    rows = {}
    for upper, start in ((1, IDEAL), (0, -IDEAL)):
        vin, step = start, FIRST_STEP
        for k in range(STEPS):
            if nudge and nudge[0] == upper and nudge[1] == k:
                vin += nudge[2]
            rows[(k, upper)] = vin
            d1, d0 = code(vin)
            above = d1 if upper else d1 or d0
            vin = vin - step if above else vin + step
            step /= 2
    out = []
    for k in range(STEPS):
        for upper in (1, 0):
            vin = rows[(k, upper)]
            d1, d0 = code(vin)
            out.append((2 + 2 * k + (1 - upper), upper, vin, float(d1), float(d0)))
    return out


def write_record(name, rows, header=HEADER):
    path = os.path.join(OUT, f"{name}.threshold.dat")
    with open(path, "w") as handle:
        handle.write(header)
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


def run_post(path):
    return stage_post(path, POST)


def compare(figures, hand, tolerance_mv):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > tolerance_mv:
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


def errors(hi_mv, lo_mv, worst_mv):
    return {"error_mv": worst_mv, "error_hi_mv": hi_mv, "error_lo_mv": lo_mv,
            "trip_hi_mv": 1e3 * IDEAL + hi_mv, "trip_lo_mv": -1e3 * IDEAL + lo_mv}


def post_cases(tally):
    close = RESOLUTION_MV + 1e-6

    # the worse comparator in both orders and both signs
    for name, hi_mv, lo_mv, worst_mv in [("post_worse_hi_positive", 21.3, 10.1, 21.3),
                                         ("post_worse_lo_positive", 10.1, 21.3, 21.3),
                                         ("post_worse_hi_negative", -21.3, 10.1, -21.3),
                                         ("post_worse_lo_negative", 10.1, -21.3, -21.3)]:
        rows = record(IDEAL + hi_mv * 1e-3, -IDEAL + lo_mv * 1e-3)
        code, figures, output = run_post(write_record(name, rows))
        problems = [f"exit {code}"] if code else compare(figures, errors(hi_mv, lo_mv, worst_mv), close)
        tally(name, problems, output)

    # Trips just inside and just past the search range: the last input tested is 101.6 mV
    # from the ideal, so a trip beyond it never flips the decision.
    for name, hi_mv, hand in [("post_range_101p5", 101.5, errors(101.5, 0.0, 101.5)),
                              ("post_range_101p7_no_flip", 101.7, errors(1000.0, 0.0, 1000.0)),
                              ("post_range_minus_101p7_no_flip", -101.7, errors(-1000.0, 0.0, -1000.0))]:
        rows = record(IDEAL + hi_mv * 1e-3, -IDEAL + 0.05e-3)
        code, figures, output = run_post(write_record(name, rows))
        problems = [f"exit {code}"] if code else compare(figures, hand, close)
        tally(name, problems, output)

    # Code 10 hides the lower comparator, so a lower search counts it as above. With the upper
    # trip at -150 mV the lower search finds that trip.
    rows = record(-0.15, -IDEAL + 0.0071)
    code, figures, output = run_post(write_record("post_upper_trip_below_lower", rows))
    tally("post_upper_trip_below_lower", [f"exit {code}"] if code else
          compare(figures, errors(-1000.0, -50.0, -1000.0), close), output)

    # an input 15 uV off its search passes, one 25 uV off stops the script
    for name, volts, passes in [("post_nudge_15uv", 15e-6, True), ("post_nudge_25uv", 25e-6, False)]:
        rows = record(IDEAL + 0.0123, -IDEAL - 0.0071, nudge=(0, 5, volts))
        code, figures, output = run_post(write_record(name, rows))
        problems = []
        if passes and code:
            problems.append(f"exit {code}")
        if not passes and (code == 0 or figures):
            problems.append(f"exit {code} with {sorted(figures)}")
        tally(name, problems, output)

    # codes that fail the row: 11, and a level between low and high
    good = record(IDEAL + 0.0123, -IDEAL - 0.0071)
    for name, edit in [("post_code_11", lambda r: (r[0], r[1], r[2], 1.0, 1.0)),
                       ("post_code_half_level", lambda r: (r[0], r[1], r[2], r[3], 0.79))]:
        rows = [edit(row) if k == 6 else row for k, row in enumerate(good)]
        code, figures, output = run_post(write_record(name, rows))
        problems = [f"exit {code}"] if code else compare(figures, {"error_mv": 1000.0}, 1e-6)
        if set(figures) != {"error_mv"}:
            problems.append(f"printed {sorted(figures)}")
        tally(name, problems, output)
    rows = [(r[0], r[1], r[2], r[3], 0.81) if k == 6 and r[4] > 0.5 else r for k, r in enumerate(good)]
    code, figures, output = run_post(write_record("post_code_level_0p81", rows))
    tally("post_code_level_0p81", [f"exit {code}"] if code else
          compare(figures, errors(12.3, -7.1, 12.3), close), output)

    # records that cannot be read stop the script
    text = "".join(" ".join(f"{v:.9g}" for v in row) + "\n" for row in good)
    broken = {"post_missing_file": None,
              "post_no_header": text,
              "post_no_steps": HEADER.replace("# steps = 8\n", "") + text,
              "post_seven_decisions": HEADER + "".join(text.splitlines(True)[:-2]),
              "post_start_off": HEADER.replace("ideal_v = 0.1", "ideal_v = 0.11") + text,
              "post_four_fields": HEADER + "2 1 0.1 0\n",
              "post_garbled": HEADER + "2 1 0.1 abc 1\n",
              "post_nan": HEADER + "2 1 nan 0 1\n",
              "post_no_decisions": HEADER}
    unreadable_cases(tally, broken, POST, "threshold.dat")

# the bench on the test sub-ADC with known trips

def deck_cases(tally):
    cases = [("deck_threshold_hi_worse", 0.1213, -0.0899, errors(21.3, 10.1, 21.3)),
             ("deck_threshold_lo_worse", 0.0899, -0.1213, errors(-10.1, -21.3, -21.3)),
             ("deck_threshold_no_flip", 0.25, -0.0899, errors(1000.0, 10.1, 1000.0))]
    config = os.path.join(OUT, "threshold.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for name, trip_hi, trip_lo, _ in cases:
            model = model_copy(name, {"model_trip_hi": trip_hi, "model_trip_lo": trip_lo}, MODEL)
            deck = deck_copy(name, "threshold", model, instances=1, cell="subadc")
            handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\npost = "python3 {POST}"\n')

        # a deck whose sub-ADC netlist is missing must give no figures
        deck = deck_copy("deck_threshold_no_subadc", "threshold", f"{OUT}/missing.spice", instances=1,
                         cell="subadc")
        handle.write(f'[[bench]]\nname = "deck_threshold_no_subadc"\ndeck = "{deck}"\npost = "python3 {POST}"\n')
    cases.append(("deck_threshold_no_subadc", None, None, None))

    close = RESOLUTION_MV + 1e-6
    for name, _, _, hand in cases:
        print(f"running threshold on the test sub-ADC ({name})", flush=True)
        figures, output = simulate(config, name)
        if hand is None:
            problems = [] if figures is None else [f"a missing sub-ADC gave {sorted(figures)}"]
        elif figures is None:
            problems = ["the bench printed no figures"]
        else:
            problems = compare(figures, hand, close)
        tally(name, problems, output)


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    print("threshold script on written search records", flush=True)
    post_cases(tally)
    deck_cases(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
