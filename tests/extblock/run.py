# EXTBlock build step tests

import os
import shutil
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402

HERE = "tests/extblock"
OUT = "build/tests/extblock"
STEP = [sys.executable, "tomecells/extblock.py"]
EXTBLOCK = (111, 0)

# ladder_min by hand: four 0.5 um bars at a 0.98 um pitch from x = 0, bodies 2.0 um tall with
# 0.43 um heads. EXTBlock is 0.18 um round the heads, x -0.18 to 3.62 and y -0.61 to 2.61 with
# the gaps between heads filled, plus 0.02 um more at the outer body sides (0.20 past the body),
# so 3.80 x 3.22 + 2 x 0.02 x 2.0 = 12.316 um2.
LADDER_MIN_UM2 = 12.316


def area(path, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return region.area() * layout.dbu ** 2


def stripped(cell):
    """A copy of a built cell without EXTBlock."""
    layout = db.Layout()
    layout.read(f"build/gds/{cell}.gds")
    index = layout.find_layer(*EXTBLOCK)
    if index is not None:
        layout.top_cell().shapes(index).clear()
    path = os.path.join(OUT, f"{cell}_bare.gds")
    layout.write(path)
    return path


def run(path):
    return subprocess.run(STEP + [path], capture_output=True, text=True, timeout=120)


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)

    # ladder_min against the hand area
    path = stripped("ladder_min")
    result = run(path)
    got = area(path, EXTBLOCK)
    problems = [] if result.returncode == 0 else [f"exit {result.returncode}: {result.stderr.strip()}"]
    if abs(got - LADDER_MIN_UM2) > 0.001:
        problems.append(f"EXTBlock {got:.4f} um2, hand figure {LADDER_MIN_UM2} um2")
    tally("ladder_min_hand_area", problems)

    # every built ladder equals its own rebuild
    for cell in ("ladder_vth", "ladder_cgm"):
        path = stripped(cell)
        result = run(path)
        want, got = area(f"build/gds/{cell}.gds", EXTBLOCK), area(path, EXTBLOCK)
        problems = [] if result.returncode == 0 else [f"exit {result.returncode}"]
        if want == 0 or abs(got - want) > 1e-6:
            problems.append(f"EXTBlock {got:.4f} um2 after the step, {want:.4f} um2 in the build")
        tally(f"{cell}_again", problems)

    # a cell without rppd is left as it is
    path = os.path.join(OUT, "pair_n_1d.gds")
    shutil.copy("build/gds/pair_n_1d.gds", path)
    before = open(path, "rb").read()
    result = run(path)
    problems = [] if result.returncode == 0 else [f"exit {result.returncode}"]
    if open(path, "rb").read() != before:
        problems.append("the GDS changed")
    tally("no_rppd_untouched", problems)

    # missing, empty and garbled files fail
    garbled = os.path.join(OUT, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("this is not a GDS stream\n")
    empty = os.path.join(OUT, "empty.gds")
    open(empty, "w").close()
    for name, path in (("missing_gds", os.path.join(OUT, "absent.gds")), ("empty_gds", empty),
                       ("garbled_gds", garbled)):
        result = run(path)
        problems = []
        if result.returncode == 0:
            problems.append("exit 0")
        if "extblock:" not in result.stderr:
            problems.append(f"no message: {result.stderr.strip()}")
        tally(name, problems)

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
