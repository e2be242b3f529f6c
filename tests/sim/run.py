# Simulation script tests

import os
import re
import shutil
import subprocess
import sys

# Keep benches/ free of a bytecode cache.
sys.dont_write_bytecode = True
TESTS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, TESTS)
sys.path.insert(0, os.path.join(os.path.dirname(TESTS), "benches"))
from tally import Tally  # noqa: E402
import simulate  # noqa: E402

HERE = "tests/sim"
CASES = "tests/cases/sim"
OUT = "build/tests/sim"
CONFIG = f"{OUT}/sim.toml"
SCRIPT = [sys.executable, "benches/simulate.py"]

# Hand figure of the divider, R1 = 1 kOhm at 27 C with tc1 = 0.005 /K over R2. At the crossing
# cold (ss_hot, -40 C, 1.0 V) R1 = 1k x (1 - 0.005 x 67) = 665 Ohm, and with R2 edited from 1k
# to 3k, half = 1.0 x 3000 / 3665 = 0.81855 V. At tt (1.2 V, 27 C) and R2 = 1k, twice = 1.2 V.
HALF_COLD_3K = 3000 / 3665
TOLERANCE = 1e-4

RUN_LINE = re.compile(r"# run: signoff sim (\S+) (\S+) --corner (\S+)(.*) \((.*)\), commit (\S+), "
                      r"\d{4}-\d\d-\d\d")
CPU_LINE = re.compile(r"# cpu: \d+\.\d s, signoff sim and its (ngspice run|\d+ ngspice runs)")


def write_config():
    os.makedirs(OUT, exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n\n'
                     f'[[bench]]\nname = "divider"\ndeck = "{CASES}/divider.sp"\n'
                     f'post = "python3 {CASES}/divider.py"\n\n'
                     f'[[bench]]\nname = "silent"\ndeck = "{CASES}/silent.sp"\n')


def script(*args):
    result = subprocess.run(SCRIPT + ["--config", CONFIG, *args], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(line):
    """Give the head and the name=value pairs of a figure line."""
    head, _, body = line.partition(": ")
    pairs = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            return head, None
        pairs[name] = float(value)
    return head, pairs


def record_problems(path, head, run_args, half, cpu="ngspice run"):
    """Check a record's three lines against the run that should have made it."""
    if not os.path.isfile(path):
        return [f"{path} not written"]
    lines = open(path).read().splitlines()
    problems = []
    if len(lines) != 3:
        return [f"{path} holds {len(lines)} lines, not 3"]
    match = RUN_LINE.fullmatch(lines[0])
    if not match:
        problems.append(f"run line: {lines[0]}")
    elif match.group(4) != run_args:
        problems.append(f"run line settings '{match.group(4)}', not '{run_args}'")
    cpu_match = CPU_LINE.fullmatch(lines[1])
    if not cpu_match or cpu_match.group(1) != cpu:
        problems.append(f"cpu line: {lines[1]}")
    got_head, pairs = figures(lines[2])
    if got_head != head:
        problems.append(f"figure line starts '{got_head}', not '{head}'")
    elif pairs is None or "half" not in pairs or "twice" not in pairs:
        problems.append(f"figure line: {lines[2]}")
    elif abs(pairs["half"] - half) > TOLERANCE or abs(pairs["twice"] - 2 * half) > 2 * TOLERANCE:
        problems.append(f"half = {pairs['half']}, twice = {pairs['twice']}, hand {half:.5f}")
    return problems


def refused(tally, name, args, says):
    """A call that must fail before any run, saying something about its cause."""
    code, output = script(*args)
    problems = []
    if code == 0:
        problems.append("exit 0")
    if "side by side" in output:
        problems.append("runs were started")
    if says not in output:
        problems.append(f"output does not say '{says}'")
    tally(name, problems, output)


def runs(tally):
    """Cases that run the divider benches with signoff sim."""
    out = f"{OUT}/cold"
    shutil.rmtree(out, ignore_errors=True)
    print("running divider and silent at the crossing cold, R2 edited", flush=True)
    code, output = script("--out", out, "--benches", "divider", "silent", "--crossing", "cold", "ss_hot",
                          "temp=-40", "vdd=1.0", "--schematic", "--jobs", "2",
                          "--edit", f"{CASES}/lower.spice", "R2 mid 0 1k", "R2 mid 0 3k")

    problems = record_problems(f"{out}/divider.cold.txt", "divider cold",
                               " --at temp=-40 --at vdd=1.0 --schematic", HALF_COLD_3K)
    if not re.search(r"^divider cold: half=\S+, twice=\S+ \(\d+\.\d s CPU\)$", output, re.M):
        problems.append("no progress line for divider at cold")
    tally("record_written", problems, output)

    problems = []
    if code == 0:
        problems.append("exit 0 with a run that printed no figures")
    if "simulate: silent at cold: printed no figures" not in output:
        problems.append("the failing run is not named")
    if "no line 'name = number' was printed" not in output:
        problems.append("the run's log is not shown")
    if not output.rstrip().endswith("1 of 2 runs failed: silent at cold"):
        problems.append("no summary as the last line")
    if not os.path.isfile(f"{out}/silent.cold.txt"):
        problems.append("the failing run left no record")
    tally("no_figures_fails", problems, output)

    # Monte Carlo and its samples file
    out = f"{OUT}/mc"
    shutil.rmtree(out, ignore_errors=True)
    print("running divider with 2 samples", flush=True)
    code, output = script("--out", out, "--benches", "divider", "--corners", "tt", "--schematic",
                          "--samples", "2", "--sample-figures", "twice", "--jobs", "1")
    problems = [] if code == 0 else [f"exit {code}"]
    path = f"{out}/divider.mc.txt"
    lines = open(path).read().splitlines() if os.path.isfile(path) else []
    if len(lines) != 3 or not CPU_LINE.fullmatch(lines[1]) or "its 2 ngspice runs" not in lines[1]:
        problems.append(f"{path}: {lines}")
    elif not lines[2].startswith("divider tt mismatch: ") or " --samples 2 -j 1 " not in lines[0]:
        problems.append(f"{path}: {lines[0]} / {lines[2]}")
    path = f"{out}/divider.mc.samples.txt"
    want = "1 twice = 1.2 \n2 twice = 1.2 \n"
    got = open(path).read() if os.path.isfile(path) else None
    if got != want:
        problems.append(f"{path}: {got!r}, not {want!r}")
    tally("samples_file", problems, output)


def refusals(tally):
    """Calls that must fail before any run."""
    plain = ["--out", f"{OUT}/refused", "--benches", "divider"]
    refused(tally, "unknown_option", plain + ["--corner", "tt"], "unrecognized arguments")
    refused(tally, "no_corner_given", plain, "give --corners or --crossing")
    refused(tally, "jobs_zero", plain + ["--corners", "tt", "--jobs", "0"], "--jobs must be 1 or more")
    refused(tally, "crossing_sweep", plain + ["--crossing", "c", "tt", "temp=-40,125"], "not one NAME=VALUE")
    refused(tally, "mc_two_corners", plain + ["--corners", "tt", "ss_hot", "--samples", "5"],
            "a Monte Carlo runs at one corner")
    refused(tally, "missing_config", ["--config", f"{OUT}/missing.toml", *plain, "--corners", "tt"],
            f"{OUT}/missing.toml: No such file or directory")
    refused(tally, "unknown_bench", ["--out", f"{OUT}/refused", "--benches", "divider", "nobench",
                                     "--corners", "tt"], "no [[bench]] named nobench")
    refused(tally, "unknown_corner", plain + ["--corners", "sf_hot"], "no corner sf_hot")
    at_tt = plain + ["--corners", "tt"]
    refused(tally, "edit_not_found", at_tt + ["--edit", f"{CASES}/lower.spice", "R2 mid 0 2k", "x"],
            "'R2 mid 0 2k' occurs 0 times, not once")
    refused(tally, "edit_twice", at_tt + ["--edit", f"{CASES}/divider.sp", "mid", "x"],
            "'mid' occurs 2 times, not once")
    refused(tally, "edit_not_included", at_tt + ["--edit", f"{CASES}/lower_3k.spice", "3k", "4k"],
            f"includes $ROOT/{CASES}/lower_3k.spice 0 times, not once")
    refused(tally, "records_collide", plain + ["--corners", "tt", "ss_hot", "--record", "{bench}"],
            "two runs share the stem")


def pieces(tally):
    """The script's own steps, without signoff."""
    # renaming the bench bias leaves the cell bias alone
    text = open("signoff/tomecells.toml").read()
    run = simulate.Run("bias", "bias", "ss_rlow", "ss_rlow")
    copy = simulate.config_copy(text, "signoff/tomecells.toml", run, corners=["ss_rlow"])
    before, after = text.splitlines(), copy.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    added = after[len(before):]
    problems = []
    if changed != [('name = "bias"', 'name = "bias_ss_rlow"')]:
        problems.append(f"changed lines {changed}")
    at = after.index('name = "bias_ss_rlow"')
    if "[[bench]]" not in after[at - 1] or 'deck = "benches/bias.sp"' != after[at + 1]:
        problems.append("the renamed line is not the bench's")
    if added != ["", "[[corner]]", 'name = "ss_rlow"', 'process = "ss"', "vdd = 1.08", "temp = 125",
                 'res = "bcs"']:
        problems.append(f"added lines {added}")
    tally("rename_bench_not_cell", problems)

    # figure lines of a crossing, and no line of another run
    run = simulate.Run("startup", "startup", "ss_hot", "ss_cold", ["temp=-40"])
    log = ("startup_ss_cold_2 ss_hot temp=-40.0: settle_us=9\n"
           "startup_ss_cold ss_hot temp=-40.0: cpu_s=1.7, settle_us=0.38\n"
           "Not a sign-off. Schematic of bias; runs in build/signoff/x/spec\n")
    got = simulate.figure_lines(log, run)
    want = ["startup ss_cold: cpu_s=1.7, settle_us=0.38"]
    tally("crossing_lines", [] if got == want else [f"{got}, not {want}"])

    # the deck's copy includes the attempt in place of the buffer
    options = simulate.parse(["--out", f"{OUT}/include", "--benches", "divider", "--corners", "tt",
                              "--include", f"{CASES}/lower.spice", f"{CASES}/lower_3k.spice"])
    os.makedirs(options.out, exist_ok=True)
    deck = simulate.edited_deck(f"{CASES}/divider.sp", "divider", options)
    text = open(deck).read()
    problems = []
    if f".include $ROOT/{CASES}/lower_3k.spice\n" not in text or "lower.spice" in text:
        problems.append(f"{deck} does not include lower_3k.spice alone")
    tally("include_swapped", problems)

    # samples in numeric order, and a sample without figures
    folder = f"{OUT}/samples"
    shutil.rmtree(folder, ignore_errors=True)
    for number, value in ((10, "3"), (2, "2"), (1, "1")):
        os.makedirs(f"{folder}/tt_sample_{number}")
        with open(f"{folder}/tt_sample_{number}/post.log", "w") as handle:
            handle.write(f"noise = 0\nerror_mv = {value}\nerror_hi_mv = -{value}\n")
    got = simulate.sample_lines(folder, 3, "error_")
    want = ("1 error_mv = 1 error_hi_mv = -1 \n2 error_mv = 2 error_hi_mv = -2 \n"
            "10 error_mv = 3 error_hi_mv = -3 \n")
    tally("samples_in_order", [] if got == want else [f"{got!r}, not {want!r}"])
    for name, count, pattern, says in (("samples_miscounted", 4, "error_", "3 sample folders, not 4"),
                                       ("samples_without_figures", 3, "tap", "no line matches 'tap'")):
        try:
            simulate.sample_lines(folder, count, pattern)
            problems = ["no error"]
        except simulate.Refused as problem:
            problems = [] if says in str(problem) else [f"says '{problem}'"]
        tally(name, problems)


def main():
    write_config()
    tally = Tally(HERE)
    pieces(tally)
    refusals(tally)
    runs(tally)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
