# Well junction adder tests

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402

OUT = "build/tests/wells"
HERE = "tests/wells"
INPUTS = "tests/cases/wells"
TOOL = [sys.executable, "checks/well_junction.py"]
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# Hand figures of the 10 um x 20 um test well, fF. A = 200 um2 and P = 60 um. The kit's ddnwpsub
# at xd = 0 gives cj 70.13 aF/um2 (mj 0.3874, vj 0.3357), cjsw 471.30 aF/um (mjsw 0.2843,
# php 0.6372) and a corner diode of 389.84 aF/um x 14.4 um (mjsw 0.3029, php 0.51).
#   0 V:   area 70.13 x 200 = 14.026, sidewall 471.30 x 60 = 28.278, corner 389.84 x 14.4 = 5.614
#   1.2 V: area 14.026 x (1 + 1.2/0.3357)^-0.3874 = 14.026 x 0.5549 = 7.782
#          sidewall 28.278 x (1 + 1.2/0.6372)^-0.2843 = 28.278 x 0.7401 = 20.927
#          corner 5.614 x (1 + 1.2/0.51)^-0.3029 = 5.614 x 0.6932 = 3.891
# The second well of wj_two is 6 um x 8 um, A = 48 um2 and P = 28 um:
#   0 V:   area 70.13 x 48 = 3.366, sidewall 471.30 x 28 = 13.196, corner 5.614
HAND = {
    "one_well_0V": (0.0, (14.026, 28.278, 5.614)),
    "one_well_1V2": (1.2, (7.782, 20.927, 3.891)),
}
HAND_SECOND_WELL = (3.366, 13.196, 5.614)
HAND_TOLERANCE = 0.05
NGSPICE_TOLERANCE = 0.02

DECK = """ddnwpsub junction capacitance, AC
.lib {kit}/cornerDIO.lib dio_tt
.options temp=27 tnom=27
vwell well 0 dc {bias} ac 1
xwell well 0 ddnwpsub w=10u l=20u
.control
ac lin 1 1meg 1meg
let cwell = -imag(i(vwell)) / (2 * pi * 1e6)
print cwell
.endc
.end
"""


def fixture(name):
    return f"{OUT}/{name}.gds"


def netlist(name):
    return f"{INPUTS}/{name}.spice"


def add(gds, spice, cell, out, *extra):
    return ["add", "--gds", gds, "--netlist", spice, "--cell", cell, "--out", out, *extra]


def check(gds, spice, cell, *extra):
    return ["check", "--gds", gds, "--netlist", spice, "--cell", cell, *extra]


def run_tool(args):
    result = subprocess.run(TOOL + args, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def capacitors(path):
    """Cwell lines of a netlist as {index: (net, substrate, farads)}."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"Cwell(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
            if match:
                found[int(match.group(1))] = (match.group(2), match.group(3), float(match.group(4)))
    return found


def edited(source, name, edit):
    """A copy of a netlist with its lines passed through edit."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    path = f"{OUT}/{name}.spice"
    with open(path, "w") as handle:
        handle.write("\n".join(edit(lines)) + "\n")
    return path


def scale_value(factor):
    def edit(lines):
        result = []
        for line in lines:
            match = re.match(r"(Cwell0\s+\S+\s+\S+\s+)(\S+)$", line)
            result.append(f"{match.group(1)}{float(match.group(2)) * factor:.6g}" if match else line)
        return result
    return edit


def drop_well(index):
    return lambda lines: [line for line in lines if not line.startswith(f"Cwell{index} ")]


def extra_well(lines):
    at = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    return lines[:at] + ["Cwell1 W B 4.79177e-14"] + lines[at:]


def kit_without_mj():
    """A copy of the kit's diodes.lib with the area grading coefficient of ddnwpsub removed."""
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_MODELS, "diodes.lib")) as handle:
        lines = handle.read().splitlines()
    path = f"{OUT}/diodes_no_mj.lib"
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines if line.strip() != "+mj=0.3874") + "\n")
    return path


def ngspice(bias):
    """C of the kit's ddnwpsub, w 10u l 20u, from an AC run at 27 C, in F."""
    folder = f"{OUT}/ngspice_{bias:g}V"
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/.spiceinit", "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    with open(f"{folder}/junction.cir", "w") as handle:
        handle.write(DECK.format(kit=os.path.join(os.environ["PDK_ROOT"], KIT_MODELS), bias=bias))
    result = subprocess.run(["ngspice", "-b", "junction.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    with open(f"{folder}/ngspice.log", "w") as handle:
        handle.write(output)
    match = re.search(r"^cwell\s*=\s*(\S+)", output, re.M)
    if result.returncode != 0 or not match or re.search(r"^\s*Error", output, re.M | re.I):
        return None, f"ngspice failed (exit {result.returncode}), see {folder}/ngspice.log"
    return float(match.group(1)), None


# case groups
def error_cases():
    """Runs that must fail, with a text their message must hold."""
    one, no_ptap = fixture("wj_one"), fixture("wj_no_ptap")
    return [
        ("floating_well", add(fixture("wj_floating"), netlist("wj_floating"), "wj_floating",
                              f"{OUT}/floating_out.spice"), "well 1 at (14.000, 0.000) um has no ntap"),
        ("no_well", add(fixture("wj_no_well"), netlist("wj_no_well"), "wj_no_well", f"{OUT}/no_well_out.spice"),
         "no n-well is drawn in wj_no_well"),
        ("unlabelled_well_net", add(fixture("wj_unlabelled"), netlist("wj_unlabelled"), "wj_unlabelled",
                                    f"{OUT}/unlabelled_out.spice"), "tapped to an unlabelled net"),
        ("missing_gds", add(f"{OUT}/missing.gds", netlist("wj_one"), "wj_one", f"{OUT}/missing_out.spice"),
         "missing.gds: GDS not found"),
        ("garbled_gds", add(fixture("wj_garbled"), netlist("wj_one"), "wj_one", f"{OUT}/garbled_out.spice"),
         "wj_garbled.gds"),
        ("gds_without_cell", add(one, netlist("no_subckt"), "wj_other", f"{OUT}/other_out.spice"),
         "top cell is 'wj_one', expected 'wj_other'"),
        ("missing_netlist", add(one, f"{INPUTS}/missing.spice", "wj_one", f"{OUT}/missing_out.spice"),
         "missing.spice: netlist not found"),
        ("netlist_without_subckt", add(one, netlist("no_subckt"), "wj_one", f"{OUT}/no_subckt_out.spice"),
         "no_subckt.spice: no '.subckt wj_one'"),
        ("netlist_without_ends", add(one, netlist("no_ends"), "wj_one", f"{OUT}/no_ends_out.spice"),
         "no_ends.spice: '.subckt wj_one' has no '.ends'"),
        ("garbled_netlist", add(one, netlist("garbled"), "wj_one", f"{OUT}/garbled_out.spice"),
         "garbled.spice:3: 'Cw0 B 1.52e-16' is garbled"),
        ("well_net_not_in_netlist", add(one, netlist("wrong_net"), "wj_one", f"{OUT}/wrong_net_out.spice"),
         "is on net W, which tests/cases/wells/wrong_net.spice does not have"),
        ("no_ptap_no_untied_substrate", add(no_ptap, netlist("wj_no_ptap_bare"), "wj_no_ptap",
                                            f"{OUT}/bare_out.spice"), "has no net untied_substrate"),
        ("bias_without_well", add(one, netlist("wj_one"), "wj_one", f"{OUT}/bias_out.spice", "--bias", "B=1.2"),
         "has no well on net B"),
        ("negative_bias", add(one, netlist("wj_one"), "wj_one", f"{OUT}/bias_out.spice", "--bias", "W=-0.5"),
         "must be 0 V or more"),
        ("garbled_bias", add(one, netlist("wj_one"), "wj_one", f"{OUT}/bias_out.spice", "--bias", "W"),
         "expected NET=VOLTS"),
        ("kit_models_missing", add(one, netlist("wj_one"), "wj_one", f"{OUT}/kit_out.spice",
                                   "--diodes", f"{OUT}/missing.lib"),
         "missing.lib: the kit's diode models cannot be read"),
        ("kit_models_without_mj", add(one, netlist("wj_one"), "wj_one", f"{OUT}/kit_out.spice",
                                      "--diodes", kit_without_mj()), "gives cj but no mj"),
        ("add_twice", add(one, f"{OUT}/one_0V.spice", "wj_one", f"{OUT}/twice_out.spice"),
         "already holds Cwell lines"),
    ]


def check_cases():
    """check runs on the adder's own output and on edited copies of it."""
    one, two = fixture("wj_one"), fixture("wj_two")
    clean = f"{OUT}/one_0V.spice"
    return [
        ("check_clean", check(one, clean, "wj_one"), 0, "capacitors of 1 well in"),
        ("check_clean_bias", check(one, f"{OUT}/one_1.2V.spice", "wj_one", "--bias", "W=1.2"), 0,
         "capacitors of 1 well in"),
        ("check_two_wells", check(two, f"{OUT}/two_0V.spice", "wj_two"), 0, "capacitors of 2 wells in"),
        ("check_well_left_out", check(one, edited(clean, "left_out", drop_well(0)), "wj_one"), 1,
         "well 0 on net W: no Cwell0, expected 47.918 fF"),
        ("check_second_well_left_out",
         check(two, edited(f"{OUT}/two_0V.spice", "two_left_out", drop_well(1)), "wj_two"), 1,
         "well 1 on net W2: no Cwell1, expected 22.176 fF"),
        ("check_value_5pct_high", check(one, edited(clean, "high_5pct", scale_value(1.05)), "wj_one"), 1,
         "Cwell0 (line 5) is 50.314 fF, expected 47.918 fF (+5.00 %)"),
        ("check_value_5pct_low", check(one, edited(clean, "low_5pct", scale_value(0.95)), "wj_one"), 1,
         "(-5.00 %)"),
        ("check_value_0.5pct_high", check(one, edited(clean, "high_half_pct", scale_value(1.005)), "wj_one"), 0,
         "capacitors of 1 well in"),
        ("check_extra_well", check(one, edited(clean, "extra_well", extra_well), "wj_one"), 1,
         "Cwell1 (line 6, W to B) names well 1, which is not drawn"),
        ("check_other_bias", check(one, clean, "wj_one", "--bias", "W=1.2"), 1,
         "is 47.918 fF, expected 32.601 fF"),
        ("check_magic_netlist", check(one, netlist("wj_one"), "wj_one"), 1, "no Cwell0"),
    ]


def judge_run(name, args, want_rc, text):
    """Exit status, message and no traceback; a failed add leaves no output."""
    out = args[args.index("--out") + 1] if "--out" in args else None
    if out and want_rc and os.path.exists(out):
        os.remove(out)
    rc, output = run_tool(args)
    problems = []
    if rc != want_rc:
        problems.append(f"exit {rc}, expected {want_rc}")
    if text not in output:
        problems.append(f"no '{text}' in the output")
    if "Traceback" in output:
        problems.append("the tool crashed")
    if out and want_rc and os.path.exists(out):
        problems.append(f"{out} was written by a failed run")
    return problems, output


def hand_total(terms):
    return sum(terms) * 1e-15


def within(value, want, tolerance):
    return abs(value - want) <= tolerance * abs(want)


def main():
    result = subprocess.run([sys.executable, f"{HERE}/fixtures.py"], capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        print(result.stderr)
        print("well fixtures: generator failed")
        return 1
    for name in ("left_out", "two_left_out", "high_5pct", "low_5pct", "high_half_pct", "extra_well"):
        if os.path.exists(f"{OUT}/{name}.spice"):
            os.remove(f"{OUT}/{name}.spice")

    tally = Tally(HERE)

    # adder outputs the later cases read
    one = fixture("wj_one")
    outputs = {}
    for name, args in (
            ("one_0V", add(one, netlist("wj_one"), "wj_one", f"{OUT}/one_0V.spice")),
            ("one_1.2V", add(one, netlist("wj_one"), "wj_one", f"{OUT}/one_1.2V.spice", "--bias", "W=1.2")),
            ("two_0V", add(fixture("wj_two"), netlist("wj_two"), "wj_two", f"{OUT}/two_0V.spice")),
            ("no_ptap_0V", add(fixture("wj_no_ptap"), netlist("wj_no_ptap"), "wj_no_ptap",
                               f"{OUT}/no_ptap_0V.spice"))):
        path = args[args.index("--out") + 1]
        if os.path.exists(path):
            os.remove(path)
        rc, output = run_tool(args)
        problems = [] if rc == 0 else [f"exit {rc}"]
        if "Traceback" in output:
            problems.append("the tool crashed")
        if not problems and not os.path.exists(path):
            problems.append(f"no {path}")
        if not problems:
            outputs[name] = capacitors(path)
            if not outputs[name]:
                problems.append(f"no Cwell line in {path}")
        tally(f"add_{name}", problems, output)

    # hand calculation
    for name, (bias, terms) in HAND.items():
        key = "one_0V" if bias == 0 else "one_1.2V"
        found = outputs.get(key, {}).get(0)
        want = hand_total(terms)
        if found is None:
            tally(f"hand_{name}", ["no Cwell0 from the adder"])
            continue
        net, substrate, value = found
        problems = []
        if (net, substrate) != ("W", "B"):
            problems.append(f"Cwell0 joins {net} and {substrate}, expected W and B")
        if not within(value, want, HAND_TOLERANCE):
            problems.append(f"{value * 1e15:.3f} fF, hand {want * 1e15:.3f} fF")
        print(f"     {name}: adder {value * 1e15:.3f} fF, hand {want * 1e15:.3f} fF "
              f"({(value - want) / want * 100:+.2f} %)", flush=True)
        tally(f"hand_{name}", problems)

    # kit diode in ngspice
    for bias, key in ((0.0, "one_0V"), (1.2, "one_1.2V")):
        name = f"ngspice_{bias:g}V"
        found = outputs.get(key, {}).get(0)
        if "PDK_ROOT" not in os.environ or not shutil.which("ngspice"):
            tally(name, ["PDK_ROOT or ngspice missing"])
            continue
        simulated, error = ngspice(bias)
        if error or found is None:
            tally(name, [error or "no Cwell0 from the adder"])
            continue
        value = found[2]
        print(f"     {name}: adder {value * 1e15:.3f} fF, ngspice ddnwpsub {simulated * 1e15:.3f} fF "
              f"({(value - simulated) / simulated * 100:+.2f} %)", flush=True)
        problems = [] if within(value, simulated, NGSPICE_TOLERANCE) else [
            f"adder {value * 1e15:.3f} fF, ngspice {simulated * 1e15:.3f} fF"]
        tally(name, problems)

    # two wells, own capacitors
    two = outputs.get("two_0V", {})
    problems = []
    for index, net, terms in ((0, "W1", HAND["one_well_0V"][1]), (1, "W2", HAND_SECOND_WELL)):
        if index not in two:
            problems.append(f"no Cwell{index}")
            continue
        got_net, substrate, value = two[index]
        if (got_net, substrate) != (net, "B"):
            problems.append(f"Cwell{index} joins {got_net} and {substrate}, expected {net} and B")
        if not within(value, hand_total(terms), HAND_TOLERANCE):
            problems.append(f"Cwell{index} {value * 1e15:.3f} fF, hand {sum(terms):.3f} fF")
    if len(two) != 2:
        problems.append(f"{len(two)} Cwell lines, expected 2")
    tally("two_wells_two_nets", problems)

    # untied substrate
    untied = outputs.get("no_ptap_0V", {}).get(0)
    tally("no_ptap_untied_substrate",
          [] if untied and untied[:2] == ("W", "untied_substrate") else [f"Cwell0 is {untied}"])

    for name, args, want_rc, text in check_cases():
        problems, output = judge_run(name, args, want_rc, text)
        tally(name, problems, output)
    for name, args, text in error_cases():
        problems, output = judge_run(name, args, 1, text)
        tally(name, problems, output)

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
