# Junction bench measurement tests

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402
from run import compare, simulate  # noqa: E402

HERE = "tests/benches"
INPUTS = "tests/cases/benches"
OUT = "build/tests/benches/junction"
CELLS = {"row_n_sw": "junction_sw_model", "row_n_in": "junction_in_model"}


def deck_copy(name, cells):
    """Copy the junction bench with the given subcircuits in place of the two rows."""
    with open("benches/row_junction.sp") as handle:
        text = handle.read()
    lines = text.splitlines()
    for cell, model in cells.items():
        hits = [k for k, line in enumerate(lines) if line.startswith("X") and line.split()[-1] == cell]
        if not hits:
            raise RuntimeError(f"benches/row_junction.sp does not place {cell}")
        for k in hits:
            lines[k] = lines[k].rsplit(" ", 1)[0] + " " + model
    # signoff sim runs a bench only if it places a library cell, so one sits idle on ground
    lines.insert(1, f".include $ROOT/{INPUTS}/junction_model.spice")
    lines.insert(2, "Xidle 0 0 0 0 mirror_tail")
    path = os.path.join(OUT, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    os.makedirs(OUT, exist_ok=True)
    tally = Tally(HERE)
    print("junction bench measurement tests", flush=True)
    config = os.path.join(OUT, "junction.toml")
    decks = {"junction_deck": CELLS,
             "junction_swapped": {"row_n_sw": "junction_in_model", "row_n_in": "junction_sw_model"},
             "junction_missing": {"row_n_sw": "junction_no_model", "row_n_in": "junction_in_model"}}
    with open(config, "w") as handle:
        handle.write('include = "signoff/tomecells.toml"\n')
        for name, cells in decks.items():
            handle.write(f'\n[[bench]]\nname = "{name}"\ndeck = "{deck_copy(name, cells)}"\n')

    # only the capacitors to the ring count, not the overlap to a gate or the coupling to dn5
    figures, output = simulate(config, "junction_deck")
    hand = {"out_ff": 40.0, "dn5_ff": 20.0, "inp_ff": 0.5}
    tally("deck_ring_only", ["no figures"] if figures is None else compare(figures, hand, {}), output)

    # rows placed the wrong way round give no figures, since their ports differ
    figures, output = simulate(config, "junction_swapped")
    tally("deck_rows_swapped", [] if figures is None else [f"printed {figures}"], output)

    # a row with no netlist
    figures, output = simulate(config, "junction_missing")
    tally("deck_row_missing", [] if figures is None else [f"printed {figures}"], output)
    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
