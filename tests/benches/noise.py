# Noise and capacitor mismatch bench tests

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
OUT = "build/tests/benches/noise"
MODEL = f"{INPUTS}/noise_model.spice"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
VDD, VCM, VB, VREFP, VREFN = 1.2, 0.30, 0.90, 0.50, 0.10


def spice_number(text):
    """A number with an optional SPICE scale suffix (10k, 110f), or None."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    number = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", str(text).strip(), re.I)
    if not number:
        return None
    return float(number.group(1)) * scale.get((number.group(2) or "").lower(), 1)


def read_params(path):
    """The .param values of a deck or netlist that are plain numbers."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for key, text in re.findall(r"(\w+)=(\S+)", line):
                    if spice_number(text) is not None:
                        values[key] = spice_number(text)
    return values


BENCH = read_params("benches/noise.sp")
MISMATCH = read_params("benches/cap_mismatch.sp")
STANDIN = read_params(MODEL)


# copies of the stand-in and the decks

def model_copy(name, values):
    return stage.model_copy(name, values, MODEL, OUT)


def deck_copy(name, bench, model):
    return stage.deck_copy(name, bench, model, out=OUT)


# hand figures of the noise bench on the stand-in

def stand_in(values):
    merged = dict(STANDIN)
    merged.update({key: spice_number(value) for key, value in values.items()})
    return merged


def band(low, high, corner):
    """Integral of 1/(1 + (f/corner)^2) from low to high."""
    return corner * (math.atan(high / corner) - math.atan(low / corner))


def noise_hand(values):
    """Figures of the noise bench on a stand-in with equal loops in each half."""
    model = stand_in(values)
    kt = BOLTZMANN * KELVIN
    loop = 2 * model["model_ron"] + 2 / model["model_gon"]

    # Phase 1: each loop's charge variance, the vb admittance's C and time constant
    charges = 0.0
    for cap in (model["model_cx"], model["model_cy"]):
        corner = 1 / (2 * math.pi * loop * cap)
        charges += 2 * 4 * kt * loop * cap ** 2 * band(BENCH["fphase1"], BENCH["fhigh"], corner)
    # The bench divides the four charges by one C, the mean that the vb admittance gives.
    mean_c = (model["model_cx"] + model["model_cy"]) / 2
    tau = loop * (model["model_cx"] ** 2 + model["model_cy"] ** 2) / (model["model_cx"] + model["model_cy"])
    phase1 = charges / mean_c ** 2 / 4

    # Phase 2: both buffers' input resistors through the buffer's pole and the sampling loop
    buffer_corner = 1 / (2 * math.pi * model["model_rband"] * model["model_cband"])
    sample_corner = 1 / (2 * math.pi * tau)

    def twice(low, high):
        first, second = buffer_corner ** 2, sample_corner ** 2
        return (second * band(low, high, buffer_corner)
                - first * band(low, high, sample_corner)) / (second - first)

    density = 2 * 4 * kt * model["model_rnoise"]
    out = density * twice(BENCH["flow"], BENCH["fhigh"])
    out_knee = density * twice(BENCH["fknee"], BENCH["fhigh"])
    gain = BENCH["gain"]
    return {"vrms_uv": 1e6 * math.sqrt(phase1 + out / gain ** 2),
            "vrms_1khz_uv": 1e6 * math.sqrt(phase1 + out_knee / gain ** 2),
            "phase1_uv": 1e6 * math.sqrt(phase1),
            "phase2_uv": 1e6 * math.sqrt(out) / gain,
            "phase2_out_uv": 1e6 * math.sqrt(out),
            "c_ff": 1e15 * mean_c, "tau_ps": 1e12 * tau}


# hand figures of the mismatch bench on the stand-in

def half(vin1, vin4, vdac, c1, c2, cpx, cpx4, cinject=0.0, step=0.0):
    """x4 of one half in phi2, by charge conservation at x and at x4."""
    charge_x = c1 * (VB - vin1) + c2 * (VB - vin4) + cpx * VB
    charge_4 = c2 * (vin4 - VB) + (cpx4 + cinject) * vin4 + cinject * step * VDD
    a, b, c, d = c1 + c2 + cpx, -c2, -c2, c2 + cpx4 + cinject
    e, f = charge_x + c1 * vdac, charge_4
    return (a * f - c * e) / (a * d - b * c)


def residue(vin, model, extra1=0.0, extra2=0.0):
    vinp, vinn = VCM + vin / 2, VCM - vin / 2
    if vin > 0.1:
        dacp, dacn = VREFP, VREFN
    elif vin > -0.1:
        dacp, dacn = VCM, VCM
    else:
        dacp, dacn = VREFN, VREFP
    x4 = half(vinp, vinn, dacp, model["model_cx"] + extra1, model["model_cx"] + extra2,
              model["model_cpx_x"], model["model_cpx4_x"], model["model_cinject"], model["model_step"])
    y4 = half(vinn, vinp, dacn, model["model_cy"] + extra1, model["model_cy"] + extra2,
              model["model_cpx_y"], model["model_cpx4_y"])
    return y4 - x4


def mismatch_hand(values):
    model = stand_in(values)
    levels = [MISMATCH[f"level{k}"] for k in range(int(MISMATCH["npts"]))]
    extra = MISMATCH["cextra"]
    drawn = [residue(v, model) for v in levels]
    out = {}
    for run, extras in (("c2", (0.0, extra)), ("c1", (extra, 0.0))):
        deltas = [1e3 * (residue(v, model, *extras) - base) for v, base in zip(levels, drawn)]
        out[f"shift_{run}_mv"] = max(abs(delta) for delta in deltas)
    out["shift_mv"] = max(out["shift_c2_mv"], out["shift_c1_mv"])
    out["flip_around_mv"] = 1e3 * 0.05 * max(abs(r) for r in drawn)
    return out


def compare(figures, hand, tolerance):
    problems = []
    for key, value in hand.items():
        if key not in figures:
            problems.append(f"{key} not printed")
            continue
        relative, absolute = tolerance.get(key, (0.03, 0.0))
        if abs(figures[key] - value) > max(relative * abs(value), absolute):
            problems.append(f"{key} = {figures[key]:.6g}, hand {value:.6g}")
    return problems


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    shifts = ("shift_mv", "shift_c2_mv", "shift_c1_mv", "flip_around_mv")
    exact = {key: (0.01, 0.005) for key in shifts}
    zero = {key: (0.0, 0.01) for key in shifts[:3]}
    zero["flip_around_mv"] = (0.01, 0.005)
    phase2 = {"model_rnoise": "10k", "model_rband": "1k", "model_cband": "1p"}
    parasitic = {"model_cpx_x": "100f", "model_cpx4_x": "50f", "model_cpx_y": "100f",
                 "model_cpx4_y": "50f", "model_rband": "10"}
    rising = {"model_cinject": "5f", "model_step": "1", "model_rband": "10"}
    falling = {"model_cinject": "5f", "model_step": "-1", "model_rband": "10"}
    cases = [
        ("noise_ktc", "noise", {}, {"phase2_out_uv": (0.0, 0.01)}),
        ("noise_phase2", "noise", phase2, {}),
        ("noise_c_unequal", "noise", {"model_cx": "1p", "model_cy": "0.5p"}, {}),
        ("noise_c_swapped", "noise", {"model_cx": "0.5p", "model_cy": "1p"}, {}),
        ("mismatch_ideal", "cap_mismatch", {"model_rband": "10"}, zero),
        ("mismatch_parasitics", "cap_mismatch", parasitic, exact),
        ("mismatch_rising", "cap_mismatch", rising, exact),
        ("mismatch_falling", "cap_mismatch", falling, exact),
    ]

    config = os.path.join(OUT, "noise.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for name, bench, values, _ in cases:
            deck = deck_copy(name, bench, model_copy(name, values))
            handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
        for name, bench in (("noise_no_netlist", "noise"), ("mismatch_no_netlist", "cap_mismatch")):
            deck = deck_copy(name, bench, f"{OUT}/{name}.missing.spice")
            handle.write(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
        deck = deck_copy("noise_wrong_code", "noise", model_copy("noise_wrong_code", {"model_trip": "-0.05"}))
        handle.write(f'[[bench]]\nname = "noise_wrong_code"\ndeck = "{deck}"\n')

    results = {}
    for name, bench, values, tolerance in cases:
        print(f"running {bench} on the test stage ({name})", flush=True)
        figures, output = simulate(config, name)
        results[name] = figures
        if figures is None:
            tally(name, ["the bench printed no figures"], output)
            continue
        hand = noise_hand(values) if bench == "noise" else mismatch_hand(values)
        tally(name, compare(figures, hand, tolerance), output)

    # A wrong code at vin = 0 leaves the figure out, and the parts in.
    print("running noise on a test stage whose code at vin = 0 is 10 (noise_wrong_code)", flush=True)
    figures, output = simulate(config, "noise_wrong_code")
    if figures is None:
        problems = ["the bench printed no figures"]
    elif "vrms_uv" in figures:
        problems = [f"vrms_uv = {figures['vrms_uv']:.4g} printed on code 10"]
    else:
        problems = [] if "phase1_uv" in figures else ["phase1_uv not printed"]
    tally("noise_wrong_code", problems, output)

    # The halves swapped give the same figure.
    first, second = results.get("noise_c_unequal"), results.get("noise_c_swapped")
    if first is None or second is None:
        problems = ["a swapped case printed no figures"]
    else:
        problems = compare(second, {"vrms_uv": first["vrms_uv"]}, {"vrms_uv": (0.005, 0.0)})
    tally("noise_halves_swapped", problems)

    for name, bench in (("noise_no_netlist", "noise"), ("mismatch_no_netlist", "cap_mismatch")):
        print(f"running {bench} without a test stage ({name})", flush=True)
        figures, output = simulate(config, name)
        tally(name, [] if figures is None else ["a missing netlist gave figures"], output)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
