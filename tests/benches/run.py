# Buffer bench measurement tests

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches"
BUFFER = ".include $ROOT/blocks/stage/buffer.spice"
KNOWN_BIAS = f"{INPUTS}/bias_known.spice"
BIAS = re.compile(r"^(Xbias .*) bias$", re.M)

VCM, SPAN, TAU, RAMP = 0.30, 0.20, 1.5, 0.05


def transfer(v, low=0.12, high=0.46):
    """A test follower's output against its input, as in follower.spice."""
    return 0.3 + 0.99 * (v - 0.3) - 0.0525 * (max(v - high, 0.0) + min(v - low, 0.0))


def window_figures(low=0.12, high=0.46, edges=(0.10, 0.48)):
    """Hand figures of buffer_window on a test follower."""
    levels = [0.04 + 0.02 * k for k in range(27)]
    x = [v for v in levels if 0.1 - 1e-9 <= v <= 0.5 + 1e-9]
    y = [transfer(v, low, high) for v in x]
    xm, ym = sum(x) / len(x), sum(y) / len(y)
    gain = sum((a - xm) * (b - ym) for a, b in zip(x, y)) / sum((a - xm) ** 2 for a in x)
    e = [b - ym - gain * (a - xm) for a, b in zip(x, y)]
    bend = max(abs(e[k] - e[-1 - k]) for k in range(len(e)))
    return {"lo_v": edges[0], "hi_v": edges[1], "gain": gain, "bend_mv": bend * 1e3,
            "a0_db": 20 * math.log10(0.99 / 0.01), "cin_ff": 20.0, "tau_ns": TAU + RAMP,
            "ion_ua": 525.0}


def step_figures(low_kink=0.12, high_kink=0.46):
    """Hand figures of buffer_step on a test follower."""
    high = transfer(VCM + SPAN, low_kink, high_kink)
    low = transfer(VCM - SPAN, low_kink, high_kink)
    left = math.exp(-(9.0 - RAMP) / TAU)
    up = 100 * (high - low) * left / (high - VCM)
    down = 100 * (high - low) * left / (VCM - low)
    return {"settle_up_pct": up, "settle_dn_pct": down, "settle_pct": max(up, down),
            "t_on_ns": RAMP + TAU * math.log(1 / 0.9), "t_slew_ns": RAMP + TAU * math.log(10),
            "ioff_ua": 75.0, "idd_ua": 75.0 + 450.0 * 9.1 / 20.0}


def open_loop_figures():
    """Hand figures of buffer_open_loop on the test amplifier of gain 100."""
    return {"a0_open_db": 40.0, "offset_mv": 0.0, "swing_mv": 100.0}


def write_config(decks):
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "benches.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for name, deck in decks:
            handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
    return config


def known_bias(text, bias=KNOWN_BIAS, where="the deck"):
    """Put the test bias cell bias_known, from the netlist bias, in place of a bench's bias cell."""
    text, found = BIAS.subn(rf"\1 bias_known\n.include $ROOT/{bias}", text)
    if found > 1:
        raise RuntimeError(f"{where}: {found} bias cells where one is expected")
    return text


def copy_bench(bench, netlist, name):
    """Copy a bench with a test netlist in place of the buffer, and the test bias cell."""
    with open(f"benches/{bench}.sp") as handle:
        text = handle.read()
    if BUFFER not in text:
        raise RuntimeError(f"benches/{bench}.sp does not include the buffer")
    if not BIAS.search(text):
        raise RuntimeError(f"benches/{bench}.sp holds no bias cell")
    text = known_bias(text.replace(BUFFER, f".include $ROOT/{netlist}"), where=f"benches/{bench}.sp")
    deck = os.path.join(OUT, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck


def simulate(config, name):
    """Run one bench at tt and give its figures, or None with the output."""
    run = subprocess.run(["signoff", "sim", config, name, "--corner", "tt", "--schematic"],
                         capture_output=True, text=True)
    line = re.search(rf"^{name} tt: (.*)$", run.stdout, re.M)
    if run.returncode or not line:
        return None, run.stdout + run.stderr
    figures = {}
    for item in line.group(1).split(","):
        key, value = item.split("=")
        figures[key.strip()] = float(value)
    return figures, run.stdout


def compare(figures, hand, tolerances):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
            continue
        tolerance = tolerances.get(key, 0.02)
        if abs(figures[key] - value) > tolerance * max(abs(value), 1e-3):
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


def main():
    tally = Tally(HERE)
    cases = [
        ("test_window", "buffer_window", f"{INPUTS}/follower.spice", window_figures(),
         {"lo_v": 1e-6, "hi_v": 1e-6, "gain": 1e-4, "bend_mv": 0.02, "a0_db": 0.01}),
        ("test_step", "buffer_step", f"{INPUTS}/follower.spice", step_figures(),
         {"t_on_ns": 0.1, "t_slew_ns": 0.03}),
        ("test_window_low", "buffer_window", f"{INPUTS}/follower_low.spice",
         window_figures(0.14, 1.0, (0.12, 0.56)),
         {"lo_v": 1e-6, "hi_v": 1e-6, "gain": 1e-4, "bend_mv": 0.02, "a0_db": 0.01}),
        ("test_step_low", "buffer_step", f"{INPUTS}/follower_low.spice", step_figures(0.14, 1.0),
         {"t_on_ns": 0.1, "t_slew_ns": 0.03}),
        ("test_open_loop", "buffer_open_loop", f"{INPUTS}/amplifier.spice", open_loop_figures(),
         {"a0_open_db": 0.005, "offset_mv": 0.05, "swing_mv": 0.01}),
        ("test_no_netlist", "buffer_step", f"{INPUTS}/missing.spice", None, {}),
    ]
    os.makedirs(OUT, exist_ok=True)
    decks = [(name, copy_bench(bench, netlist, name)) for name, bench, netlist, _, _ in cases]
    config = write_config(decks)

    for name, bench, netlist, hand, tolerances in cases:
        print(f"running {bench} on {os.path.basename(netlist)}", flush=True)
        figures, output = simulate(config, name)
        if hand is None:
            problems = [] if figures is None else ["a missing netlist gave figures"]
        elif figures is None:
            problems = ["the bench printed no figures"]
        else:
            problems = compare(figures, hand, tolerances)
        tally(name, problems, output)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
