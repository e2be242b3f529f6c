# Bias bench measurement tests

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import simulate  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches/bias"
TAPS_POST = "benches/bias.py"
STARTUP_POST = "benches/startup.py"
STARTUP_CHECK = "checks/startup_check.py"


def run(*args):
    """Run a post script: its exit code, printed figures and output."""
    result = subprocess.run([sys.executable, *args], capture_output=True, text=True)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def write(name, text):
    path = os.path.join(OUT, name)
    if os.path.exists(path):
        os.remove(path)
    if text is not None:
        with open(path, "w") as handle:
            handle.write(text)
    return path


def compare(figures, hand, tolerance=1e-4):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > tolerance * max(abs(value), 1.0):
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


def refused(code, figures):
    problems = []
    if code == 0:
        problems.append("exit 0")
    if figures:
        problems.append(f"printed {sorted(figures)}")
    return problems


# tap records

def taps_record(currents):
    return "# tap, current (uA)\n" + "".join(f"{k} {c}\n" for k, c in enumerate(currents, 1))


def taps_cases(tally):
    # the farthest tap in both orders and both signs, mean 25 uA
    for name, currents, farthest in [("taps_high_first", [25.5, 25.0, 24.9, 24.6], 2.0),
                                     ("taps_high_last", [24.6, 24.9, 25.0, 25.5], 2.0),
                                     ("taps_low_first", [24.5, 25.0, 25.1, 25.4], -2.0),
                                     ("taps_low_last", [25.4, 25.1, 25.0, 24.5], -2.0)]:
        code, figures, output = run(TAPS_POST, write(f"{name}.dat", taps_record(currents)))
        hand = {"tap_dev_pct": farthest}
        hand.update({f"tap{k}_dev_pct": 4.0 * (c - 25.0) for k, c in enumerate(currents, 1)})
        hand.update({f"tap{k}_ua": c for k, c in enumerate(currents, 1)})
        tally(name, [f"exit {code}"] if code else compare(figures, hand), output)

    # a tap just above and just under the off level, and one at zero
    code, figures, output = run(TAPS_POST, write("taps_one_at_0p11.dat", taps_record([25, 25, 25, 0.11])))
    tally("taps_one_at_0p11", [f"exit {code}"] if code else
          compare(figures, {"tap4_ua": 0.11, "tap_dev_pct": 100 * (0.11 - 18.7775) / 18.7775}), output)
    for name, currents in [("taps_one_at_0p09", [25, 25, 25, 0.09]), ("taps_one_at_zero", [25, 0.0, 25, 25])]:
        tally(name, refused(*run(TAPS_POST, write(f"{name}.dat", taps_record(currents)))[:2]))

    # records that cannot be read
    good = taps_record([25.5, 25.0, 24.9, 24.6])
    for name, text in {"taps_missing_file": None,
                       "taps_three": taps_record([25, 25, 25]),
                       "taps_five": good + "5 25\n",
                       "taps_repeated": good.replace("2 25.0", "1 25.0"),
                       "taps_garbled": good.replace("24.9", "24.9x"),
                       "taps_nan": good.replace("24.9", "nan"),
                       "taps_three_fields": good.replace("24.9", "24.9 1")}.items():
        code, figures, output = run(TAPS_POST, write(f"{name}.dat", text))
        tally(name, refused(code, figures), output)


# supply records

def supply_record(runs):
    return "# run, supply (V), tap, current (uA)\n" + "".join(
        f"{name} {supply} {k} {c}\n" for name, supply, currents in runs for k, c in enumerate(currents, 1))


def supply_cases(tally):
    own = ("own", 1.2, [25.0, 25.0, 25.0, 25.0])
    low = ("low", 1.08, [24.5, 24.6, 24.4, 24.5])
    high = ("high", 1.32, [25.5, 25.3, 25.9, 25.0])
    hand = {"tap1_change_pct": 4.0, "tap2_change_pct": 2.8, "tap3_change_pct": 6.0,
            "tap4_change_pct": 2.0, "tap_change_pct": 6.0}
    for name, runs in [("supply_own_first", [own, low, high]),
                       ("supply_high_first", [high, own, low])]:
        code, figures, output = run(TAPS_POST, "supply", write(f"{name}.dat", supply_record(runs)))
        tally(name, [f"exit {code}"] if code else compare(figures, hand), output)

    # a current that falls with the supply counts by its size, against the largest rise
    falling = ("high", 1.32, [25.5, 25.3, 22.9, 25.0])
    code, figures, output = run(TAPS_POST, "supply", write("supply_falling.dat",
                                                           supply_record([own, low, falling])))
    tally("supply_falling", [f"exit {code}"] if code else
          compare(figures, {"tap3_change_pct": 6.0, "tap_change_pct": 6.0}), output)

    # the corner's own run is the base, here at the low end of the range
    own_low = ("own", 1.08, [24.5, 24.6, 24.4, 24.5])
    code, figures, output = run(TAPS_POST, "supply", write("supply_own_at_1p08.dat",
                                                           supply_record([own_low, low, high])))
    tally("supply_own_at_1p08", [f"exit {code}"] if code else
          compare(figures, {"tap3_change_pct": 100 * 1.5 / 24.4}), output)

    for name, text in {"supply_missing_file": None,
                       "supply_no_high": supply_record([own, low]),
                       "supply_low_at_1p1": supply_record([own, ("low", 1.1, low[2]), high]),
                       "supply_three_taps": supply_record([own, low, ("high", 1.32, [25.5, 25.3, 25.9])]),
                       "supply_tap_off": supply_record([own, low, ("high", 1.32, [25.5, 0.0, 25.9, 25.0])]),
                       "supply_unknown_run": supply_record([own, low, high, ("mid", 1.2, own[2])]),
                       "supply_garbled": supply_record([own, low, high]).replace("25.9", "x"),
                       "supply_nan": supply_record([own, low, high]).replace("25.9", "nan"),
                       "supply_run_moves": supply_record([own, low, high]).replace("high 1.32 4", "high 1.3 4")}.items():
        code, figures, output = run(TAPS_POST, "supply", write(f"{name}.dat", text))
        tally(name, refused(code, figures), output)


# start-up records

def startup_header(final=(25.0, 25.0, 25.0, 25.0), slow=None, design=25.0, ramp=1.0, drop=None):
    slow = slow or final
    lines = [("design_ua", design), ("ramp_us", ramp)]
    lines += [(f"final{k}_ua", f) for k, f in enumerate(final, 1)]
    lines += [(f"slow{k}_ua", s) for k, s in enumerate(slow, 1)]
    return "".join(f"# {key} = {value}\n" for key, value in lines if key != drop)


def ramp_record(taus, final=(25.0, 25.0, 25.0, 25.0), start=1.0, end=11.0, step=0.005, ring=None):
    """Taps that rise as 1 - exp(-(t - start)/tau) from the end of the ramp, in seconds and uA.

    ring, a (time, size) pair, puts one tap size off its final value for 10 ns at that time.
    """
    lines = ["time tap1 tap2 tap3 tap4"]
    count = int(round(end / step))
    for n in range(count + 1):
        t = n * step
        currents = []
        for tau, f in zip(taus, final):
            value = 0.0 if t <= start else f * (1.0 - math.exp(-(t - start) / tau))
            currents.append(value)
        if ring and ring[0] <= t < ring[0] + 0.01:
            currents[1] = final[1] * (1.0 + ring[1])
        lines.append(f"{t * 1e-6:.9e} " + " ".join(f"{c:.9e}" for c in currents))
    return "\n".join(lines) + "\n"


def startup_cases(tally):
    ln100 = math.log(100.0)

    # the slowest tap sets the time, wherever it sits
    for name, taus in [("startup_slow_tap_last", (0.2, 0.25, 0.3, 0.35)),
                       ("startup_slow_tap_first", (0.35, 0.3, 0.25, 0.2))]:
        code, figures, output = run(STARTUP_POST, write(f"{name}.dat", startup_header()),
                                    write(f"{name}_ramp.dat", ramp_record(taus)))
        tally(name, [f"exit {code}"] if code else
              compare(figures, {"settle_us": 0.35 * ln100, "final_ua": 25.0, "slow_dev_pct": 0.0}, 2e-3), output)

    # a tap that leaves the band again late counts from its last return
    code, figures, output = run(STARTUP_POST, write("startup_late_kick.dat", startup_header()),
                                write("startup_late_kick_ramp.dat", ramp_record((0.2,) * 4, ring=(5.0, 0.02))))
    tally("startup_late_kick", [f"exit {code}"] if code else
          compare(figures, {"settle_us": 4.01}, 2e-3), output)

    # settled before the supply reaches its value
    code, figures, output = run(STARTUP_POST, write("startup_early.dat", startup_header(ramp=3.0)),
                                write("startup_early_ramp.dat", ramp_record((0.2,) * 4)))
    tally("startup_early", [f"exit {code}"] if code else compare(figures, {"settle_us": 0.0}), output)

    # no start: a tap 2 % short at the end, finals at leakage, the slow ramp just past 1 %
    fail = {"settle_us": 1000.0}
    short = (25.0, 25.0, 24.5, 25.0)
    code, figures, output = run(STARTUP_POST, write("startup_never_settles.dat", startup_header()),
                                write("startup_never_settles_ramp.dat", ramp_record((0.2,) * 4, final=short)))
    tally("startup_never_settles", [f"exit {code}"] if code else compare(figures, fail), output)
    for name, header, hand in [
            ("startup_final_leakage", startup_header(final=(1e-5,) * 4), fail),
            ("startup_final_12p4", startup_header(final=(25.0, 12.4, 25.0, 25.0)), fail),
            ("startup_final_12p6", startup_header(final=(25.0, 12.6, 25.0, 25.0)), None),
            ("startup_final_50p1", startup_header(final=(25.0, 25.0, 50.1, 25.0)), fail),
            ("startup_slow_1p01_pct", startup_header(slow=(25.0, 25.0, 25.0, 25.2525)), fail),
            ("startup_slow_0p99_pct", startup_header(slow=(25.0, 25.0, 25.0, 25.2475)),
             {"settle_us": 0.2 * ln100, "slow_dev_pct": 0.99}),
            ("startup_slow_off", startup_header(slow=(25.0, 1e-4, 25.0, 25.0)), fail)]:
        finals = [float(v) for v in re.findall(r"# final\d_ua = (\S+)", header)]
        ramp = ramp_record((0.2,) * 4, final=finals)
        code, figures, output = run(STARTUP_POST, write(f"{name}.dat", header),
                                    write(f"{name}_ramp.dat", ramp))
        if hand is None:
            hand = {"settle_us": 0.2 * ln100, "final_ua": 12.6}
        tally(name, [f"exit {code}"] if code else compare(figures, hand, 2e-3), output)

    # records that cannot be read
    ramp = ramp_record((0.2,) * 4)
    for name, header, ramp_text in [
            ("startup_missing_header", None, ramp),
            ("startup_missing_ramp", startup_header(), None),
            ("startup_no_design", startup_header(drop="design_ua"), ramp),
            ("startup_no_slow4", startup_header(drop="slow4_ua"), ramp),
            ("startup_garbled_header", startup_header().replace("ramp_us = 1.0", "ramp_us = 1.0x"), ramp),
            ("startup_unknown_header", startup_header() + "# spare = 1\n", ramp),
            ("startup_ramp_no_names", startup_header(), "\n".join(ramp.splitlines()[1:]) + "\n"),
            ("startup_ramp_garbled", startup_header(), ramp.replace("e-06 ", "e-06x ", 1)),
            ("startup_ramp_backwards", startup_header(), ramp.splitlines()[0] + "\n"
             + "\n".join(reversed(ramp.splitlines()[1:])) + "\n"),
            ("startup_ramp_ends_early", startup_header(ramp=20.0), ramp)]:
        code, figures, output = run(STARTUP_POST, write(f"{name}.dat", header),
                                    write(f"{name}_ramp.dat", ramp_text))
        tally(name, refused(code, figures), output)


# start-up check on signoff sim logs

def sim_log(lines):
    return "".join(f"{line}\n" for line in lines) + "Not a sign-off. Schematic of bias, mirror_buf\n"


def check_cases(tally):
    line = "startup_{0} {0}: cpu_s=4.2, final_ua=25, slow_dev_pct=0, settle_us={1}"
    for name, values, passes in [("check_1p99_and_0", ["1.99", "0"], True),
                                 ("check_2p01_first", ["2.01", "0.5"], False),
                                 ("check_2p01_last", ["0.5", "2.01"], False),
                                 ("check_negative", ["-0.1"], False),
                                 ("check_fail_value", ["1000"], False)]:
        paths = [write(f"{name}_{k}.log", sim_log([line.format(f"c{k}", value)])) for k, value in enumerate(values)]
        code, _, output = run(STARTUP_CHECK, *paths)
        problems = []
        if passes and code:
            problems.append(f"exit {code}")
        if not passes and not code:
            problems.append("exit 0")
        tally(name, problems, output)
    for name, text in {"check_missing_log": None,
                       "check_no_figure_line": sim_log([]),
                       "check_no_settle": sim_log(["startup_tt tt: cpu_s=4.2, final_ua=25"]),
                       "check_garbled": sim_log([line.format("tt", "0.3x")]),
                       "check_nan": sim_log([line.format("tt", "nan")]),
                       "check_error_line": "startup_tt tt: ngspice: Error: unknown subckt\n"}.items():
        code, _, output = run(STARTUP_CHECK, write(f"{name}.log", text))
        tally(name, [] if code else ["exit 0"], output)


# the benches on the test bias cell

DUT = "Xdut vdd 0 itap1 itap2 itap3 itap4 bias"


def deck_copy(bench):
    """Copy a bias bench with the test cell, bias_model, in place of the bias cell."""
    with open(f"benches/{bench}.sp") as handle:
        text = handle.read()
    if text.count(DUT + "\n") != 1:
        raise RuntimeError(f"benches/{bench}.sp does not place the bias cell once as {DUT}")
    text = text.replace(DUT + "\n", f"{DUT}_model\n.include $ROOT/{INPUTS}/bias_model.spice\n")
    path = os.path.join(OUT, f"{bench}_deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck_cases(tally):
    config = os.path.join(OUT, "bias.toml")
    posts = {"bias": "python3 benches/bias.py", "startup": "python3 benches/startup.py",
             "bias_supply": "python3 benches/bias.py supply"}
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for bench, post in posts.items():
            handle.write(f'\n[[bench]]\nname = "{bench}_deck"\ndeck = "{deck_copy(bench)}"\npost = "{post}"\n')

    # taps of 25.5, 25.0, 24.9 and 24.6 uA, mean 25.0
    figures, output = simulate(config, "bias_deck")
    hand = {"tap1_ua": 25.5, "tap4_ua": 24.6, "tap1_dev_pct": 2.0, "tap4_dev_pct": -1.6, "tap_dev_pct": 2.0}
    tally("deck_bias_taps", ["no figures"] if figures is None else compare(figures, hand, 2e-3), output)

    # a 1 us ramp into a 0.5 us lag: the error after the ramp is (tau/T)(1 - exp(-T/tau)) exp(-t/tau)
    tau, ramp = 0.5, 1.0
    settle = tau * math.log(100 * (tau / ramp) * (1 - math.exp(-ramp / tau)))
    figures, output = simulate(config, "startup_deck")
    hand = {"settle_us": settle, "final_ua": 24.6, "slow_dev_pct": 0.0}
    tally("deck_startup_lag", ["no figures"] if figures is None else compare(figures, hand, 1e-2), output)

    # 0.1 /V over 0.24 V
    figures, output = simulate(config, "bias_supply_deck")
    hand = {"tap_change_pct": 2.4, "tap3_change_pct": 2.4}
    tally("deck_supply_slope", ["no figures"] if figures is None else compare(figures, hand, 1e-3), output)


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    print("bias bench measurement tests", flush=True)
    taps_cases(tally)
    supply_cases(tally)
    startup_cases(tally)
    check_cases(tally)
    deck_cases(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
