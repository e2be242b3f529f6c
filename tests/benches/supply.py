# Supply and buffer bench measurement tests

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import simulate  # noqa: E402
import stage  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches/supply"
CLOCKS = ".include $ROOT/benches/stage_clocks.spice"
MODEL = f"{INPUTS}/supply_model.spice"
INSTANCE = re.compile(r"^(\+.*) stage$", re.M)
DUT = re.compile(r"^Xdut .*\n(\+.*\n)*", re.M)


def model_copy(name, values):
    """Copy the test stages with parameter values set."""
    return stage.model_copy(name, values, MODEL, OUT)


def deck_copy(name, bench, model, subckt, count, edit=None):
    """Copy a bench with a test stage in place of each stage instance."""
    with open(f"benches/{bench}.sp") as handle:
        text = handle.read()
    if CLOCKS not in text:
        raise RuntimeError(f"benches/{bench}.sp does not include the stage clocks")
    text, found = INSTANCE.subn(rf"\1 {subckt}", text)
    if found != count:
        raise RuntimeError(f"benches/{bench}.sp: {found} stage instances, {count} expected")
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


def compare(figures, hand, tolerances):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
        elif abs(figures[key] - value) > tolerances[key]:
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


# supply bench

def supply_hand(idd=500e-6, idd_input=0.0, irefp=0.0, irefn=0.0, icm=(0.0, 0.0), ib=(0.0, 0.0),
                phase=9.0 / 20.0):
    """Figures of the supply bench on the current stage: phi2 is high for 9 ns of 20 ns."""
    levels = [-0.4, -0.2, 0.0, 0.2, 0.4]
    idd = idd + idd_input * sum(math.exp(level) for level in levels) / len(levels)
    mean_cm = icm[0] * phase + icm[1] * (1 - phase)
    mean_b = ib[0] * phase + ib[1] * (1 - phase)
    refs = sum(max(value, 0.0) for value in (irefp, irefn, mean_cm, mean_b))
    return {"current_ma": (idd * phase + refs) * 1e3, "idd_ma": idd * phase * 1e3,
            "refs_ua": refs * 1e6, "vrefp_ua": irefp * 1e6, "vrefn_ua": irefn * 1e6,
            "vcm_ua": mean_cm * 1e6, "vb_ua": mean_b * 1e6}


def supply_values(idd=500e-6, idd_input=0.0, irefp=0.0, irefn=0.0, icm=(0.0, 0.0), ib=(0.0, 0.0)):
    return {"model_idd": idd, "model_idd_input": idd_input,
            "model_irefp": irefp, "model_irefn": irefn,
            "model_icm_on": icm[0], "model_icm_off": icm[1],
            "model_ib_on": ib[0], "model_ib_off": ib[1]}


def supply_cases():
    """Cases as (name, model values, deck edit, hand figures, pattern of the error).

    A case without hand figures must fail, and its output must match the pattern. Without a DUT
    the tap sinks have no path, so ngspice may stop at the operating point before the check.
    """
    cases = []
    for name, currents in [
            ("deck_supply_idd_pulse", {}),
            ("deck_supply_input_levels", {"idd_input": 200e-6}),
            ("deck_supply_vrefp_sources", {"irefp": 10e-6, "irefn": -6e-6}),
            ("deck_supply_vrefn_sources", {"irefp": -6e-6, "irefn": 10e-6}),
            ("deck_supply_vcm_reverses", {"icm": (30e-6, -10e-6)}),
            ("deck_supply_vb_reverses", {"ib": (10e-6, -30e-6)})]:
        cases.append((name, supply_values(**currents), None, supply_hand(**currents), None))
    cases.append(("deck_supply_no_dut", supply_values(), without_dut, None,
                  "less than its two tap currents|operating point could not be simulated"))
    cases.append(("deck_supply_garbled_dut", supply_values(), garbled_dut, None,
                  "Too few parameters"))
    cases.append(("deck_supply_dead_dut", supply_values(idd=20e-6), None, None,
                  "less than its two tap currents"))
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
                      buffer_hand(gains_p, gains_n), None))
    cases.append(("deck_buffer_gain_above_one", buffer_values((100,) * 3, (-60, 40, 40)), None, None,
                  "closed-loop gain of 1 or more at x4 at lo"))
    cases.append(("deck_buffer_inputs_stuck", buffer_values((100,) * 3, (40,) * 3, couple=0.0),
                  None, None, "x4 moved 0 V"))
    missing = f"{OUT}/missing.model.spice"
    cases.append(("deck_buffer_no_netlist", buffer_values((100,) * 3, (40,) * 3),
                  lambda text: re.sub(r"^\.include \$ROOT/\S+\.model\.spice$",
                                      f".include $ROOT/{missing}", text, flags=re.M), None,
                  "missing.model.spice"))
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
            for name, values, edit, _, _ in cases:
                deck = deck_copy(name, bench, model_copy(name, values), subckt, count, edit)
                handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')

    # runs against hand figures
    tolerances = {"current_ma": 1e-4, "idd_ma": 1e-4, "refs_ua": 0.05, "vrefp_ua": 0.05,
                  "vrefn_ua": 0.05, "vcm_ua": 0.05, "vb_ua": 0.05}
    for bench, _, _, cases in benches:
        for name, _, _, hand, says in cases:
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
            tally(name, problems, output)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
