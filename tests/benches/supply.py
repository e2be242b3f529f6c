# Supply and buffer bench measurement tests

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import BIAS, KNOWN_BIAS, known_bias, simulate  # noqa: E402
import stage  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches/supply"
CLOCKS = ".include $ROOT/benches/stage_clocks.spice"
MODEL = f"{INPUTS}/supply_model.spice"
INSTANCE = re.compile(r"^(\+.*) stage$", re.M)
DUT = re.compile(r"^Xdut .*\n(\+.*\n)*", re.M)


def model_copies(name, values):
    """Copy the test stages and the test bias cell with parameter values set."""
    stages = {key: value for key, value in values.items() if not key.startswith("known_")}
    bias = {key: value for key, value in values.items() if key.startswith("known_")}
    return (stage.model_copy(name, stages, MODEL, OUT),
            stage.model_copy(f"{name}.bias", bias, KNOWN_BIAS, OUT))


def deck_copy(name, bench, models, subckt, count, edit=None):
    """Copy a bench with a test stage in place of each stage instance and the test bias cell."""
    model, bias = models
    with open(f"benches/{bench}.sp") as handle:
        text = handle.read()
    if CLOCKS not in text:
        raise RuntimeError(f"benches/{bench}.sp does not include the stage clocks")
    text, found = INSTANCE.subn(rf"\1 {subckt}", text)
    if found != count:
        raise RuntimeError(f"benches/{bench}.sp: {found} stage instances, {count} expected")
    if not BIAS.search(text):
        raise RuntimeError(f"benches/{bench}.sp holds no bias cell")
    text = known_bias(text, bias, f"benches/{bench}.sp")
    text = text.replace(CLOCKS, f"{CLOCKS}\n.include $ROOT/{model}\n"
                        "* a library cell tied to ground, because signoff runs no bench without one\n"
                        "Xtied 0 0 0 moscap_p_6")
    if edit:
        text = edit(text)
    path = os.path.join(OUT, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def without_dut(text):
    text, found = DUT.subn("", text)
    if found != 1:
        raise RuntimeError(f"the DUT instance found {found} times")
    return text


def garbled_dut(text):
    """Drop the DUT's last output node, so its node list no longer fits the subcircuit."""
    text, found = re.subn(r"^(\+ resp resn d1) d0 (\w+)$", r"\1 \2", text, count=1, flags=re.M)
    if found != 1:
        raise RuntimeError("the DUT's output line not found")
    return text


def replaced(old, new):
    """A deck edit that replaces one line of the deck."""
    def edit(text):
        if text.count(old) != 1:
            raise RuntimeError(f"'{old.strip()}' found {text.count(old)} times")
        return text.replace(old, new)
    return edit


def without_bias(text):
    text, found = re.subn(r"^Xbias .*\n", "", text, flags=re.M)
    if found != 1:
        raise RuntimeError(f"the bias cell found {found} times")
    return text


def compare(figures, hand, tolerances):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > tolerances[key]:
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


# supply bench

BIAS_SUPPLY = 60e-6
TAPS = (25e-6,) * 4


def supply_hand(idd=500e-6, idd_input=0.0, irefp=0.0, irefn=0.0, icm=(0.0, 0.0), ib=(0.0, 0.0),
                bias=BIAS_SUPPLY, taps=TAPS, mirrors=(0.0, 0.0), counted=1, phase=9.0 / 20.0):
    """Figures of the supply bench on the current stage: phi2 is high for 9 ns of 20 ns.

    The test bias cell draws bias from VDD, and the row counts it once; counted sets how often
    a deck counts it. Taps 1 and 2 feed ibufp and ibufn, which the stage draws times mirrors
    from VDD in phi2.
    """
    levels = [-0.4, -0.2, 0.0, 0.2, 0.4]
    idd = idd + idd_input * sum(math.exp(level) for level in levels) / len(levels)
    idd += mirrors[0] * taps[0] + mirrors[1] * taps[1]
    mean_cm = icm[0] * phase + icm[1] * (1 - phase)
    mean_b = ib[0] * phase + ib[1] * (1 - phase)
    refs = sum(max(value, 0.0) for value in (irefp, irefn, mean_cm, mean_b))
    return {"current_ma": (idd * phase + counted * bias + refs) * 1e3,
            "idd_ma": (idd * phase + bias) * 1e3, "stage_ma": idd * phase * 1e3,
            "bias_ua": bias * 1e6, "taps_ua": (taps[0] + taps[1]) * 1e6,
            "refs_ua": refs * 1e6, "vrefp_ua": irefp * 1e6, "vrefn_ua": irefn * 1e6,
            "vcm_ua": mean_cm * 1e6, "vb_ua": mean_b * 1e6}


def supply_values(idd=500e-6, idd_input=0.0, irefp=0.0, irefn=0.0, icm=(0.0, 0.0), ib=(0.0, 0.0),
                  bias=BIAS_SUPPLY, taps=TAPS, mirrors=(0.0, 0.0)):
    values = {"model_idd": idd, "model_idd_input": idd_input,
              "model_irefp": irefp, "model_irefn": irefn,
              "model_icm_on": icm[0], "model_icm_off": icm[1],
              "model_ib_on": ib[0], "model_ib_off": ib[1],
              "model_mirror_p": mirrors[0], "model_mirror_n": mirrors[1], "known_supply": bias}
    values.update({f"known_tap{k}": tap for k, tap in enumerate(taps, 1)})
    return values


def supply_cases():
    """Cases as (name, model values, deck edit, hand figures, pattern of the error, unlike).

    A case without hand figures must fail, and its output must match the pattern. Without a DUT
    the tap sinks have no path, so ngspice may stop at the operating point before the check.
    A case with unlike must also differ from those figures, which a correct deck would print.
    """
    cases = []
    for name, currents in [
            ("deck_supply_idd_pulse", {}),
            ("deck_supply_input_levels", {"idd_input": 200e-6}),
            ("deck_supply_vrefp_sources", {"irefp": 10e-6, "irefn": -6e-6}),
            ("deck_supply_vrefn_sources", {"irefp": -6e-6, "irefn": 10e-6}),
            ("deck_supply_vcm_reverses", {"icm": (30e-6, -10e-6)}),
            ("deck_supply_vb_reverses", {"ib": (10e-6, -30e-6)}),
            ("deck_supply_bias_150ua", {"bias": 150e-6}),
            ("deck_supply_taps_weighted", {"taps": (20e-6, 30e-6, 40e-6, 45e-6), "mirrors": (6.0, 2.0)}),
            ("deck_supply_tap_12p6", {"taps": (12.6e-6, 25e-6, 25e-6, 25e-6)}),
            ("deck_supply_tap_49p9", {"taps": (25e-6, 25e-6, 25e-6, 49.9e-6)})]:
        cases.append((name, supply_values(**currents), None, supply_hand(**currents), None, None))
    cases.append(("deck_supply_no_dut", supply_values(), without_dut, None,
                  "less than its two tap currents|operating point could not be simulated", None))
    cases.append(("deck_supply_garbled_dut", supply_values(), garbled_dut, None,
                  "Too few parameters", None))
    cases.append(("deck_supply_dead_dut", supply_values(idd=20e-6), None, None,
                  "less than its two tap currents", None))

    # taps just past a factor of two of 25 uA, and no bias cell at all
    for name, taps in [("deck_supply_tap_12p4", (12.4e-6, 25e-6, 25e-6, 25e-6)),
                       ("deck_supply_tap_50p1", (25e-6, 25e-6, 25e-6, 50.1e-6))]:
        cases.append((name, supply_values(taps=taps), None, None, "bias taps not running", None))
    cases.append(("deck_supply_bias_removed", supply_values(), without_bias, None,
                  "bias taps not running|nodeset syntax error", None))

    # The bias cell left off the stage's supply, or counted twice, and taps 1 and 2 swapped
    # between the buffers, must each move the figure off the correct deck's.
    once = {"current_ma": supply_hand()["current_ma"]}
    left_out = replaced("Vdd_bias vdd vdd_bias 0\n",
                        "Vdd_bias vdd_other vdd_bias 0\nVother vdd_other 0 {vdd}\n")
    twice = replaced("let current_ma = (idd + refs)*1e3\n",
                     "let current_ma = (idd + ibias + refs)*1e3\n")
    cases.append(("deck_supply_bias_left_out", supply_values(), left_out,
                  {"current_ma": supply_hand(counted=0)["current_ma"]}, None, once))
    cases.append(("deck_supply_bias_twice", supply_values(), twice,
                  {"current_ma": supply_hand(counted=2)["current_ma"]}, None, once))
    weighted = {"taps": (20e-6, 30e-6, 40e-6, 45e-6), "mirrors": (6.0, 2.0)}
    swapped = {"taps": (30e-6, 20e-6, 40e-6, 45e-6), "mirrors": (6.0, 2.0)}
    cases.append(("deck_supply_tap_swapped", supply_values(**weighted),
                  lambda text: replaced("Vtap2 ibufn tap2 0\n", "Vtap2 ibufp tap2 0\n")(
                      replaced("Vtap1 ibufp tap1 0\n", "Vtap1 ibufn tap1 0\n")(text)),
                  {"current_ma": supply_hand(**swapped)["current_ma"]}, None,
                  {"current_ma": supply_hand(**weighted)["current_ma"]}))
    return cases


# buffer bench

def buffer_hand(gains_p, gains_n):
    """Figures of the buffer bench on the gain stage, gains by level lo, mid, hi."""
    hand = {}
    for side, gains in (("p", gains_p), ("n", gains_n)):
        for level, gain in zip(("lo", "mid", "hi"), gains):
            hand[f"a0_{side}_{level}_db"] = 20 * math.log10(gain)
        hand[f"a0_{side}_db"] = 20 * math.log10(min(gains))
    hand["a0_db"] = min(hand["a0_p_db"], hand["a0_n_db"])
    return hand


def buffer_values(gains_p, gains_n, couple=0.9):
    values = {"model_couple": couple}
    for side, gains in (("p", gains_p), ("n", gains_n)):
        for level, gain in zip(("lo", "mid", "hi"), gains):
            values[f"model_a0_{side}_{level}"] = gain
    return values


def buffer_cases():
    cases = []
    for name, gains_p, gains_n in [
            ("deck_buffer_p_higher", (100, 100, 100), (40, 40, 40)),
            ("deck_buffer_n_higher", (40, 40, 40), (100, 100, 100)),
            ("deck_buffer_by_level", (100, 60, 80), (50, 90, 70))]:
        cases.append((name, buffer_values(gains_p, gains_n), None,
                      buffer_hand(gains_p, gains_n), None, None))
    cases.append(("deck_buffer_gain_above_one", buffer_values((100,) * 3, (-60, 40, 40)), None, None,
                  "closed-loop gain of 1 or more at x4 at lo", None))
    cases.append(("deck_buffer_inputs_stuck", buffer_values((100,) * 3, (40,) * 3, couple=0.0),
                  None, None, "x4 moved 0 V", None))
    missing = f"{OUT}/missing.model.spice"
    cases.append(("deck_buffer_no_netlist", buffer_values((100,) * 3, (40,) * 3),
                  lambda text: re.sub(r"^\.include \$ROOT/\S+(?<!\.bias)\.model\.spice$",
                                      f".include $ROOT/{missing}", text, flags=re.M), None,
                  "missing.model.spice", None))
    return cases


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    benches = [("supply", "current_stage", 2, supply_cases()),
               ("buffer", "gain_stage", 1, buffer_cases())]

    # decks and configuration
    config = os.path.join(OUT, "supply.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for bench, subckt, count, cases in benches:
            for name, values, edit, _, _, _ in cases:
                deck = deck_copy(name, bench, model_copies(name, values), subckt, count, edit)
                handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')

    # runs against hand figures
    tolerances = {"current_ma": 1e-4, "idd_ma": 1e-4, "stage_ma": 1e-4, "refs_ua": 0.05,
                  "vrefp_ua": 0.05, "vrefn_ua": 0.05, "vcm_ua": 0.05, "vb_ua": 0.05}
    for bench, _, _, cases in benches:
        for name, _, _, hand, says, unlike in cases:
            print(f"running {bench} on the test stage ({name})", flush=True)
            figures, output = simulate(config, name)
            if hand is None:
                problems = [] if figures is None else [f"a failing run printed {sorted(figures)}"]
                if not re.search(says, output):
                    problems.append(f"the output does not match \"{says}\"")
            elif figures is None:
                problems = ["the bench printed no figures"]
            else:
                problems = compare(figures, hand, {key: tolerances.get(key, 0.1) for key in hand})
                if unlike and not compare(figures, unlike, {key: tolerances.get(key, 0.1) for key in unlike}):
                    problems.append(f"the figures equal those of the correct deck, {unlike}")
            tally(name, problems, output)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
