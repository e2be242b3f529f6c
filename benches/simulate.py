# Bench runs by hand, one record each

import argparse
import datetime
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import tomllib

# Crossings of rppd against the transistors. The limits define only tt, ff_cold and ss_hot, so a
# run at one of these gets the corner in its copy of the configuration.
EXTRA_CORNERS = {
    "ff_rhigh": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs"},
    "ss_rlow": {"process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs"},
}

HEADER = re.compile(r"\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?\s*(#.*)?")
INCLUDE = re.compile(r"\.include\s+\$ROOT/(\S+)\s*")
FIGURE = re.compile(r"\s*[A-Za-z_][A-Za-z0-9_]*=")


class Refused(Exception):
    pass


class Run:
    """One signoff sim call and the record it leaves."""

    def __init__(self, bench, title, corner, label=None, settings=(), samples=None):
        self.bench = bench
        self.title = title
        self.corner = corner
        self.crossing = label is not None
        self.settings = list(settings)
        self.samples = samples
        self.label = "mc" if samples else (label or corner)
        self.place = label or corner
        self.name = f"{title}_{self.label}"

    def fields(self):
        return {"bench": self.bench, "title": self.title, "run": self.label,
                "samples": self.samples or 0}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="simulate.py", allow_abbrev=False,
        description="Run benches with signoff sim, side by side, and write one run record a run.")
    parser.add_argument("--config", default="signoff/tomecells.toml", help="the configuration to copy")
    parser.add_argument("--out", required=True, help="folder of the records")
    parser.add_argument("--benches", nargs="+", required=True, metavar="BENCH")
    parser.add_argument("--corners", nargs="+", default=[], metavar="CORNER")
    parser.add_argument("--crossing", nargs="+", action="append", default=[],
                        metavar="ITEM",
                        help="NAME CORNER [SETTING ...]: a run named NAME at CORNER, with settings "
                             "such as temp=-40 passed as --at; repeatable")
    parser.add_argument("--schematic", action="store_true", help="run on the schematics")
    parser.add_argument("--samples", nargs="+", type=int, default=[], metavar="COUNT",
                        help="mismatch samples, one run for each count (0 is the nominal run)")
    parser.add_argument("--sample-figures", metavar="REGEX",
                        help="figure lines of each sample that go into the samples file")
    parser.add_argument("--edit", nargs=3, action="append", default=[], metavar=("FILE", "OLD", "NEW"),
                        help="run on a copy of FILE, the deck or a file it includes, with OLD made NEW")
    parser.add_argument("--include", nargs=2, action="append", default=[], metavar=("OLD", "NEW"),
                        help="the deck includes NEW in place of OLD")
    parser.add_argument("--title", default="{bench}", help="the bench's name in the records")
    parser.add_argument("--record", default="{title}.{run}",
                        help="a record's name in --out, from {bench}, {title}, {run} and {samples}")
    parser.add_argument("--samples-record", default="{record}.samples",
                        help="the samples file's name in --out, from the same and {record}")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs side by side, one core each (default: the cores of this process)")
    options = parser.parse_args(argv)

    # check what the runs need
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if not options.corners and not options.crossing:
        parser.error("give --corners or --crossing")
    for crossing in options.crossing:
        if len(crossing) < 2:
            parser.error(f"--crossing {' '.join(crossing)}: give a name and a corner")
        for setting in crossing[2:]:
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*=[^,\s]+", setting):
                parser.error(f"--crossing {' '.join(crossing)}: '{setting}' is not one NAME=VALUE")
    if any(count < 0 for count in options.samples):
        parser.error("--samples must be 0 or more")
    places = len(options.corners) + len(options.crossing)
    if any(options.samples) and places > 1:
        parser.error("a Monte Carlo runs at one corner or crossing")
    if options.sample_figures is not None:
        try:
            re.compile(options.sample_figures)
        except re.error as problem:
            parser.error(f"--sample-figures: {problem}")
    return options


def load(path, seen=()):
    """Give the tables of a configuration and of each file that it includes."""
    if path in seen:
        raise Refused(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as problem:
        raise Refused(f"{path}: {problem.strerror}")
    except tomllib.TOMLDecodeError as problem:
        raise Refused(f"{path}: {problem}")
    tables = [data]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load(include, seen + (path,))
    return tables


def bench_span(lines, bench, path):
    """Give the first and last line of the [[bench]] entry named bench."""
    spans, table, start = [], None, 0
    # find the tables and where each ends
    for index, line in enumerate(lines + ["[end]"]):
        header = HEADER.fullmatch(line.strip())
        if not header:
            continue
        if table is not None:
            spans.append((table, start, index))
        table, start = (line.strip().startswith("[["), header.group(1)), index
    found = [(first, last) for table, first, last in spans if table == (True, "bench")
             and any(re.fullmatch(rf'name\s*=\s*"{re.escape(bench)}"\s*(#.*)?', line.strip())
                     for line in lines[first:last])]
    if len(found) != 1:
        raise Refused(f"{path}: {len(found)} [[bench]] entries named {bench}, not one")
    return found[0]


def config_copy(text, path, run, deck=None, corners=()):
    """Give the configuration's text with the run's bench renamed, its deck swapped and corners added."""
    lines = text.splitlines()
    first, last = bench_span(lines, run.bench, path)
    decks = 0
    for index in range(first, last):
        key = lines[index].split("=")[0].strip()
        if key == "name":
            lines[index] = f'name = "{run.name}"'
        elif key == "deck" and deck:
            lines[index] = f'deck = "{deck}"'
            decks += 1
    if deck and decks != 1:
        raise Refused(f"{path}: the [[bench]] entry of {run.bench} has no deck line")
    for name in corners:
        spec = EXTRA_CORNERS[name]
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{spec["process"]}"',
                  f"vdd = {spec['vdd']}", f"temp = {spec['temp']}", f'res = "{spec["res"]}"']
    return "\n".join(lines) + "\n"


def replace_once(text, old, new, path):
    count = text.count(old)
    if count != 1:
        raise Refused(f"{path}: '{old}' occurs {count} times, not once")
    return text.replace(old, new)


def include_instead(text, old, new, path):
    """Give a deck's text with its .include of old pointed at new."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if (match := INCLUDE.fullmatch(line.strip())) and match.group(1) == old]
    if len(hits) != 1:
        raise Refused(f"{path} includes $ROOT/{old} {len(hits)} times, not once")
    lines[hits[0]] = f".include $ROOT/{new}"
    return "\n".join(lines) + "\n"


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as problem:
        raise Refused(f"{path}: {problem.strerror}")


def edited_deck(deck, title, options):
    """Write the deck's copy and the copies of the files it includes that the edits change."""
    text = read(deck)

    # point the deck at other files, then at edited copies
    for old, new in options.include:
        if not os.path.isfile(new):
            raise Refused(f"{new}: no such file")
        text = include_instead(text, old, new, deck)
    edits = {}
    for path, old, new in options.edit:
        edits.setdefault(os.path.normpath(path), []).append((old, new))
    for path, changes in edits.items():
        if path == os.path.normpath(deck):
            for old, new in changes:
                text = replace_once(text, old, new, path)
            continue
        changed = read(path)
        for old, new in changes:
            changed = replace_once(changed, old, new, path)
        copy = os.path.join(options.out, f"{title}.{os.path.basename(path)}")
        with open(copy, "w") as handle:
            handle.write(changed)
        text = include_instead(text, path, copy, deck)
    copy = os.path.join(options.out, f"{title}.{os.path.basename(deck)}")
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def deck_note(options):
    notes = [f"the deck including {new} in place of {old}" for old, new in options.include]
    notes += [f"{path} with '{old}' made '{new}'" for path, old, new in options.edit]
    return notes


def plan(options):
    """Give the runs, each with the text of its configuration copy and its record's note."""
    tables = load(options.config)
    text = read(options.config)
    benches = {entry.get("name"): entry for entry in tables[0].get("bench", [])}
    corners = {entry.get("name") for table in tables for entry in table.get("corner", [])}
    # check the corners, then plan a run for each bench, place and sample count
    places = [(corner, None, []) for corner in options.corners]
    places += [(crossing[1], crossing[0], crossing[2:]) for crossing in options.crossing]
    for corner, _, _ in places:
        if corner not in corners and corner not in EXTRA_CORNERS:
            raise Refused(f"{options.config}: no corner {corner}")
    os.makedirs(options.out, exist_ok=True)

    runs = []
    for bench in options.benches:
        if bench not in benches:
            raise Refused(f"{options.config}: no [[bench]] named {bench}")
        try:
            title = options.title.format(bench=bench)
        except (KeyError, IndexError, ValueError) as problem:
            raise Refused(f"--title {options.title}: {problem!r}")
        deck = None
        if options.edit or options.include:
            if "deck" not in benches[bench]:
                raise Refused(f"{options.config}: {bench} has no deck to edit")
            deck = edited_deck(benches[bench]["deck"], title, options)
        for corner, label, settings in places:
            for samples in options.samples or [None]:
                run = Run(bench, title, corner, label, settings, samples)
                added = [corner] if corner in EXTRA_CORNERS and corner not in corners else []
                run.text = config_copy(text, options.config, run, deck, added)
                note = [f"{options.config} with the bench renamed"]
                note += [f"the corner {name} added" for name in added]
                note += deck_note(options)
                if not options.schematic:
                    note.append("extracted netlists")
                run.note = ", ".join(note)
                runs.append(run)

    # name the files of each run
    for run in runs:
        fields = run.fields()
        try:
            record = options.record.format(**fields)
            samples = options.samples_record.format(record=record, **fields)
        except (KeyError, IndexError, ValueError) as problem:
            raise Refused(f"--record or --samples-record: {problem!r}")
        run.stem = os.path.join(options.out, record)
        run.samples_path = os.path.join(options.out, samples + ".txt")
    for attribute in ("stem", "name"):
        values = [getattr(run, attribute) for run in runs]
        twice = sorted({value for value in values if values.count(value) > 1})
        if twice:
            raise Refused(f"two runs share the {attribute} {twice[0]}")
    return runs


def command(run, options):
    args = ["signoff", "sim", f"{run.stem}.toml", run.name, "--corner", run.corner]
    for setting in run.settings:
        args += ["--at", setting]
    if options.schematic:
        args.append("--schematic")
    if run.samples is not None:
        args += ["--samples", str(run.samples)]
    if run.samples:
        args += ["-j", str(options.jobs)]
    return args


def simulate(args, log):
    """Run a command with its output in log, and give its exit code and CPU seconds."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(args, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as problem:
            handle.write(f"{args[0]}: {problem.strerror}\n")
            return 127, 0.0
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def figure_lines(text, run):
    """Give the run's lines of a signoff sim log, under the bench's and the run's names of the record."""
    found = []
    for line in text.splitlines():
        head, colon, body = line.partition(":")
        words = head.split(" ")
        if not colon or len(words) < 2 or words[:2] != [run.name, run.corner]:
            continue
        if not run.crossing and len(words) > 2 and words[2:] != ["mismatch"]:
            continue
        mismatch = " mismatch" if words[-1] == "mismatch" else ""
        found.append(f"{run.title} {run.place}{mismatch}:{body}")
    return found


def record(run, args, cpu, figures, commit, day):
    runs = f"its {run.samples} ngspice runs" if run.samples else "its ngspice run"
    return (f"# run: {shlex.join(args)} ({run.note}), commit {commit}, {day}\n"
            f"# cpu: {cpu:.1f} s, signoff sim and {runs}\n"
            + "".join(line + "\n" for line in figures))


def run_folder(text, run):
    match = re.search(r"runs in (\S+)", text)
    return os.path.join(match.group(1), run.name) if match else None


def sample_lines(folder, count, pattern):
    """Give a line a sample, its number and the figure lines of its post script (or its run)."""
    numbers = {}
    for entry in os.listdir(folder):
        match = re.fullmatch(r".*_sample_(\d+)", entry)
        if match and os.path.isdir(os.path.join(folder, entry)):
            numbers[int(match.group(1))] = os.path.join(folder, entry)
    if len(numbers) != count:
        raise Refused(f"{folder}: {len(numbers)} sample folders, not {count}")
    lines = []
    for number in sorted(numbers):
        log = os.path.join(numbers[number], "post.log")
        if not os.path.isfile(log):
            log = os.path.join(numbers[number], "run.log")
        figures = [line.rstrip("\n") for line in read(log).splitlines() if re.match(pattern, line)]
        if not figures:
            raise Refused(f"{log}: no line matches '{pattern}'")
        lines.append(f"{number} " + "".join(f"{figure} " for figure in figures))
    return "".join(line + "\n" for line in lines)


def finish(run, args, code, cpu, options, stamp):
    """Write the run's record and samples file, and give its problems."""
    text = read(f"{run.stem}.log")
    figures = figure_lines(text, run)
    with open(f"{run.stem}.txt", "w") as handle:
        handle.write(record(run, args, cpu, figures, *stamp))
    problems = []
    if code:
        problems.append(f"signoff sim exited with {code}")
    if not any(FIGURE.match(line.partition(":")[2]) for line in figures):
        problems.append("printed no figures")
        return figures, problems
    folder = run_folder(text, run)
    if not run.samples and folder and os.path.isdir(folder):
        logs = [os.path.join(folder, entry, "run.log") for entry in os.listdir(folder)]
        logs = [log for log in logs if os.path.isfile(log)]
        if len(logs) == 1:
            shutil.copy(logs[0], f"{run.stem}.ngspice.log")
    if run.samples and options.sample_figures is not None:
        try:
            if not folder or not os.path.isdir(folder):
                raise Refused(f"{run.stem}.log names no run folder")
            lines = sample_lines(folder, run.samples, options.sample_figures)
            with open(run.samples_path, "w") as handle:
                handle.write(lines)
        except (Refused, OSError) as problem:
            problems.append(f"no samples file: {problem}")
    return figures, problems


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError:
        return "none"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "none"


class Slots:
    """Cores in use; a Monte Carlo takes them all."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def main(argv):
    options = parse(argv)

    # write each run's copy of the configuration
    try:
        runs = plan(options)
        for run in runs:
            with open(f"{run.stem}.toml", "w") as handle:
                handle.write(run.text)
    except (Refused, OSError) as problem:
        print(f"simulate: {problem}", flush=True)
        return 1
    stamp = (commit(), datetime.date.today().isoformat())
    count = f"{len(runs)} run" if len(runs) == 1 else f"{len(runs)} runs"
    print(f"simulate: {count}, {options.jobs} side by side, records in {options.out}", flush=True)

    # run them side by side
    slots, lock, failed, threads = Slots(options.jobs), threading.Lock(), [], []

    def work(run, cores):
        figures, problems, cpu = [], [], 0.0
        try:
            args = command(run, options)
            code, cpu = simulate(args, f"{run.stem}.log")
            figures, problems = finish(run, args, code, cpu, options, stamp)
        except (Refused, OSError) as problem:
            problems = [str(problem)]
        except Exception as problem:
            problems = [f"the script failed: {problem!r}"]
        finally:
            slots.give(cores)
        with lock:
            if problems:
                failed.append(run)
                log = f"{run.stem}.log"
                print(read(log) if os.path.isfile(log) else "", end="", flush=True)
                print(f"simulate: {run.title} at {run.place}: {'; '.join(problems)}", flush=True)
            else:
                print(f"{figures[0]} ({cpu:.1f} s CPU)", flush=True)

    for run in runs:
        cores = options.jobs if run.samples else 1
        slots.take(cores)
        thread = threading.Thread(target=work, args=(run, cores))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()

    # name the failed runs last
    if failed:
        print(f"simulate: {len(failed)} of {len(runs)} runs failed: "
              + ", ".join(f"{run.title} at {run.place}" for run in failed), flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
