# Layout invariant check tests

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tally import Tally  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fixtures import ORIENTATIONS, ORIENTED_FAULTS, oriented_subjects  # noqa: E402

FIXTURES = "build/tests/layout"
HERE = "tests/layout"
INPUTS = "tests/cases/layout"
CHECK = [sys.executable, "checks/invariants.py"]

# Hand centroids from the drawn coordinates, um. A row of pair_n_1d or pair_n_2d places gate i
# (dummies first) at x = 0.34 + 0.25 + 0.88 i, so the A and B gates of ABBA (2, 3, 8, 9 and
# 4 to 7) both average i = 5.5, x = 5.43. Row 0 spans y 0 to 2 (centre 1.00), and row 1 sits
# 6.66 + 0.30 higher (centre 7.96). ABBA over BAAB puts four gates of each side in each row,
# y = 4.48. ABBB over BAAA puts two A gates in row 0 and six in row 1, y = 6.22, and B the
# other way round, y = 2.74. AABB puts A at i = 2 to 5 (x = 3.67) and B at 6 to 9 (x = 7.19).
HAND = {
    "pair_n_2d": ((5.43, 4.48), (5.43, 4.48)),
    "fx_2d_up": ((5.43, 6.22), (5.43, 2.74)),
    "fx_2d_down": ((5.43, 2.74), (5.43, 6.22)),
    "fx_aabb": ((3.67, 1.00), (7.19, 1.00)),
    "fx_bbaa": ((7.19, 1.00), (3.67, 1.00)),
}


def cell_files(cell):
    """Arguments that point the check at one cell's dict and netlist."""
    return ["--dict", f"cells/{cell}.dict", "--netlist", f"cells/{cell}.spice", "--subckt", cell]


def fixture(name, cell):
    """A fixture edited from a built cell, judged against that cell's files."""
    return ["--gds", f"{FIXTURES}/{name}.gds"] + cell_files(cell) + [name]


def drawn(name, netlist_cell="pair_n_1d"):
    """A fixture drawn by Magic from its own dict."""
    args = ["--gds", f"{FIXTURES}/{name}.gds", "--dict", f"{INPUTS}/cells/{name}.dict"]
    if os.path.exists(f"{INPUTS}/cells/{name}.spice"):
        args += ["--netlist", f"{INPUTS}/cells/{name}.spice"]
    else:
        args += ["--netlist", f"cells/{netlist_cell}.spice", "--subckt", netlist_cell]
    return args + [name]


def drawn_edit(name, drawn_cell):
    """A fixture edited from a drawn fixture, judged against that fixture's files."""
    return ["--gds", f"{FIXTURES}/{name}.gds", "--dict", f"{INPUTS}/cells/{drawn_cell}.dict",
            "--netlist", f"{INPUTS}/cells/{drawn_cell}.spice", "--subckt", drawn_cell, name]


# arguments of each failing fixture that is also turned and mirrored
FAULT_ARGS = {
    "gap_side": fixture("gap_side", "pair_n_1d"),
    "fx_mirror_odd_far": drawn("fx_mirror_odd_far"),
    "fx_aabb": drawn("fx_aabb"),
    "ladder_taps_swapped": fixture("ladder_taps_swapped", "ladder_vth"),
    "ladder_body_narrowed": fixture("ladder_body_narrowed", "ladder_vth"),
    "ladder_unit_strapped": drawn_edit("ladder_unit_strapped", "fx_ladder_sparse"),
    "row_drain_moved": drawn_edit("row_drain_moved", "fx_row_base"),
    "row_dummy_as_finger": drawn_edit("row_dummy_as_finger", "fx_row_base"),
    "fx_row_dummies": drawn_edit("fx_row_dummies", "fx_row_base"),
    "row_dummy_extra_start": drawn_edit("row_dummy_extra_start", "fx_row_base"),
    "row_dummy_extra_end": drawn_edit("row_dummy_extra_end", "fx_row_base"),
}


# name, arguments, expected exit status, expected lines (rule, verdict, text in the line)
CASES = [
    # rings
    ("ring_closed", drawn("fx_ring"), 0, [("ring", "PASS", "outer ptap ring on B with 1 hole")]),
    ("pair_closed", ["pair_n_1d"], 0, [("ring", "PASS", "12 gates in the hole of a closed ring of their kind, outer ptap ring on B with 1 hole")]),
    ("pmos_closed", ["pair_p_1d"], 0, [("ring", "PASS", "outer ntap ring on B with 1 hole")]),
    ("gap_side", fixture("gap_side", "pair_n_1d"), 1,
     [("ring", "FAIL", "outer ptap ring is one region with 0 holes"),
      ("ring", "FAIL", "12 of 12 gates lie in no closed ring")]),
    ("gap_corner", fixture("gap_corner", "pair_n_1d"), 1,
     [("ring", "FAIL", "outer ptap ring is one region with 0 holes")]),
    ("ring_floating", fixture("ring_floating", "pair_n_1d"), 1,
     [("ring", "FAIL", "outer ptap ring is on net $")]),
    ("ring_two_holes", fixture("ring_two_holes", "pair_n_1d"), 1,
     [("ring", "FAIL", "outer ptap ring is one region with 2 holes")]),
    ("second_ring", fixture("second_ring", "pair_n_1d"), 1,
     [("ring", "FAIL", "2 outermost tap regions, expected one ring")]),
    ("gate_out_right", fixture("gate_out_right", "pair_n_1d"), 1,
     [("ring", "FAIL", "1 of 13 gates lie in no closed ring of their kind, first sg13_lv_nmos at (13.910")]),
    ("gate_out_left", fixture("gate_out_left", "pair_n_1d"), 1,
     [("ring", "FAIL", "1 of 13 gates lie in no closed ring of their kind, first sg13_lv_nmos at (-3.050")]),
    ("nmos_in_ntap", fixture("nmos_in_ntap", "pair_n_1d"), 1,
     [("ring", "FAIL", "12 of 12 gates lie in no closed ring of their kind, first sg13_lv_nmos"),
      ("ring", "FAIL", "needs a ptap ring")]),
    ("pmos_in_ptap", fixture("pmos_in_ptap", "pair_p_1d"), 1,
     [("ring", "FAIL", "needs an ntap ring in its own well")]),
    ("pmos_other_well", fixture("pmos_other_well", "pair_p_1d"), 1,
     [("ring", "FAIL", "12 of 12 gates lie in no closed ring of their kind")]),

    # MOSCAP rings outside the plate well
    ("cap_closed", ["moscap_p_6"], 0,
     [("ring", "PASS", "10 gates in the hole of a closed ring of their kind, outer ptap ring on B with 1 hole")]),
    ("cap_nmos_closed", ["moscap_n_4"], 0, [("ring", "PASS", "outer ptap ring on B with 1 hole")]),
    ("cap_gap_side", fixture("cap_gap_side", "moscap_p_6"), 1,
     [("ring", "FAIL", "2 outermost tap regions, expected one ring"),
      ("ring", "FAIL", "10 of 10 gates lie in no closed ring of their kind")]),
    ("cap_well_out", fixture("cap_well_out", "moscap_p_6"), 1,
     [("ring", "FAIL", "1 of 2 n-wells reach outside the outer ring's hole")]),
    ("cap_ntap_ring", fixture("cap_ntap_ring", "moscap_p_6"), 1,
     [("ring", "FAIL", "outer ring is ntap, expected ptap outside the plate wells"),
      ("ring", "FAIL", "needs a ptap ring")]),
    ("cap_ring_in", fixture("cap_ring_in", "moscap_p_12"), 1,
     [("ring", "FAIL", "ptap ring's tap diffusion lies inside an n-well over")]),
    ("cap_well_grown", fixture("cap_well_grown", "moscap_p_12"), 1,
     [("ring", "FAIL", "ptap ring's tap diffusion lies inside an n-well over")]),
    ("cap_dummy_left", fixture("cap_dummy_left", "moscap_p_6"), 1,
     [("dummies", "FAIL", "ends in 0 dummy gates at its start and 1 at its end, expected 1")]),
    ("cap_dummy_right", fixture("cap_dummy_right", "moscap_p_12"), 1,
     [("dummies", "FAIL", "ends in 1 dummy gates at its start and 0 at its end, expected 1")]),

    # common centroid
    ("centroid_2d_hand", ["pair_n_2d"], 0, [("centroid", "PASS", "dx +0.00 dy +0.00 nm")]),
    ("aabb", drawn("fx_aabb"), 1, [("centroid", "FAIL", "dx -3520.00 dy +0.00 nm")]),
    ("bbaa", drawn("fx_bbaa"), 1, [("centroid", "FAIL", "dx +3520.00 dy +0.00 nm")]),
    ("2d_one_unit_up", drawn("fx_2d_up"), 1, [("centroid", "FAIL", "dx +0.00 dy +3480.00 nm")]),
    ("2d_one_unit_down", drawn("fx_2d_down"), 1, [("centroid", "FAIL", "dx +0.00 dy -3480.00 nm")]),
    ("a_right_20nm", fixture("a_right_20nm", "pair_n_1d"), 0, [("centroid", "PASS", "dx +5.00 dy")]),
    ("a_right_24nm", fixture("a_right_24nm", "pair_n_1d"), 1, [("centroid", "FAIL", "dx +6.00 dy")]),
    ("a_left_24nm", fixture("a_left_24nm", "pair_n_1d"), 1, [("centroid", "FAIL", "dx -6.00 dy")]),
    ("b_right_24nm", fixture("b_right_24nm", "pair_n_1d"), 1, [("centroid", "FAIL", "dx -6.00 dy")]),
    ("a_taller_19nm", fixture("a_taller_19nm", "pair_n_1d"), 0, [("centroid", "PASS", "dy +4.77 nm")]),
    ("a_taller_20nm", fixture("a_taller_20nm", "pair_n_1d"), 1, [("centroid", "FAIL", "dy +5.02 nm")]),
    ("b_taller_20nm", fixture("b_taller_20nm", "pair_n_1d"), 1, [("centroid", "FAIL", "dy -5.02 nm")]),

    # end dummies
    ("dummy_left", fixture("dummy_left", "pair_n_1d"), 1,
     [("dummies", "FAIL", "ends in 1 dummy gates at its start and 2 at its end, expected 2")]),
    ("dummy_right", fixture("dummy_right", "pair_n_1d"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 1 at its end, expected 2")]),
    ("dummy_min_left", fixture("dummy_min_left", "pair_n_min"), 1,
     [("dummies", "FAIL", "ends in 0 dummy gates at its start and 1 at its end, expected 1")]),

    # one end dummy more than the dict gives
    ("pair_dummy_extra", fixture("fx_pair_dummies", "pair_n_1d"), 1,
     [("dummies", "FAIL", "ends in 3 dummy gates at its start and 3 at its end, expected 2 at each")]),
    ("mirror_dummy_extra", fixture("fx_mirror_dummies", "mirror_tail"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 2 at its end, expected 1 at each")]),
    ("cap_dummy_extra", fixture("fx_cap_dummies", "moscap_p_6"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 2 at its end, expected 1 at each")]),

    # mirror arrays: unit counts, sizes and centroids
    ("mirror_taps_counts", ["mirror_taps"], 0,
     [("units", "PASS", "units R 4, A 4, B 4, C 4, D 4 of 2 fingers of 2.000/2.000 um"),
      ("centroid", "PASS", "D dx +0.00 dy +0.00 nm")]),
    ("mirror_odd_least", ["mirror_odd"], 0,
     [("centroid", "PASS", "A dx -293.33 dy +0.00; B dx +293.33 dy +0.00 nm")]),
    ("mirror_tail_ring", ["mirror_tail"], 0, [("ring", "PASS", "outer ntap ring on BULK with 1 hole")]),
    ("mirror_tail_diode", ["mirror_tail"], 0,
     [("units", "PASS", "units R 1, A 4 of 2 fingers"), ("dummies", "PASS", "1 row, dummy gates at the ends 1+1")]),
    ("mirror_a_more", drawn("fx_mirror_a_more"), 1,
     [("units", "FAIL", "A holds 3 units (6 fingers), the dict gives 2")]),
    ("mirror_b_more", drawn("fx_mirror_b_more"), 1,
     [("units", "FAIL", "B holds 3 units (6 fingers), the dict gives 2")]),
    ("mirror_a_left", drawn("fx_mirror_aarr"), 1,
     [("centroid", "FAIL", "A dx -1760.00 nm from the centre, its count can sit on the centre")]),
    ("mirror_a_right", drawn("fx_mirror_rraa"), 1,
     [("centroid", "FAIL", "A dx +1760.00 nm from the centre, its count can sit on the centre")]),
    ("mirror_odd_far", drawn("fx_mirror_odd_far"), 1,
     [("centroid", "FAIL", "A dx -4400.00 nm from the centre, the least for 3 in 8 is 293.33 nm"),
      ("centroid", "FAIL", "B dx +4400.00 nm")]),
    ("mirror_unit_long", fixture("mirror_unit_long", "mirror_odd"), 1,
     [("units", "FAIL", "is W/L 1.000/0.510 um, not 1.000/0.500")]),
    ("mirror_cascode_long", fixture("mirror_cascode_long", "mirror_odd"), 1,
     [("units", "FAIL", "cascode finger at")]),
    ("mirror_gap", fixture("mirror_tail_gap", "mirror_tail"), 1,
     [("ring", "FAIL", "outer ntap ring is one region with 0 holes")]),
    ("mirror_dummy_left", fixture("mirror_dummy_left", "mirror_tail"), 1,
     [("dummies", "FAIL", "ends in 0 dummy gates at its start and 1 at its end, expected 1")]),
    ("mirror_missing_dict", ["--dict", f"{INPUTS}/bad/missing.dict", "mirror_taps"], 1,
     [("read", "FAIL", "missing.dict")]),
    ("mirror_garbled_gds", fixture("garbled", "mirror_taps"), 1, [("read", "FAIL", "garbled.gds")]),
    ("mirror_no_ratio", ["--dict", f"{INPUTS}/bad/mirror_no_ratio.dict", "mirror_taps"], 1,
     [("read", "FAIL", "the units rule needs the key 'ratio'")]),
    ("mirror_garbled_ratio", ["--dict", f"{INPUTS}/bad/mirror_garbled_ratio.dict", "mirror_taps"], 1,
     [("units", "FAIL", "is not a list of letter and count")]),

    # resistor ladders
    ("ladder_vth_chain", ["ladder_vth"], 0,
     [("ladder", "PASS", "4 units of 1.000 x 38.500 um in series from BOT to TOP, T1 T2 T3 at their nodes"),
      ("ring", "PASS", "6 resistor bodies in the hole of a closed ring of their kind, outer ptap ring on B")]),
    ("ladder_taps_swapped", fixture("ladder_taps_swapped", "ladder_vth"), 1,
     [("ladder", "FAIL", "T1 is at node 2, not node 1; T2 is at node 1, not node 2")]),
    ("ladder_unit_short", fixture("ladder_unit_short", "ladder_vth"), 1,
     [("ladder", "FAIL", "body 4 is 1.000 x 38.400 um, not 1.000 x 38.500")]),
    ("ladder_dummy_gone", fixture("ladder_dummy_gone", "ladder_vth"), 1,
     [("ladder", "FAIL", "5 bodies, the dict gives 4 units and 1 dummies at each end")]),
    ("ladder_no_extblock", fixture("ladder_no_extblock", "ladder_vth"), 1,
     [("ladder", "FAIL", "6 of 6 bodies lie outside EXTBlock (111/0), first body 1")]),
    ("ladder_gap", fixture("ladder_gap", "ladder_min"), 1,
     [("ring", "FAIL", "outer ptap ring is one region with 0 holes"),
      ("ring", "FAIL", "4 of 4 resistor bodies lie in no closed ptap ring")]),
    ("ladder_body_narrowed", fixture("ladder_body_narrowed", "ladder_vth"), 1,
     [("ladder", "FAIL", "body 2 is not a plain 1.000 x 38.500 um rectangle: 36.500 um2, "
                         "42.500 squares where the dict gives 38.500 (+10.39 %)")]),
    ("ladder_body_notch_5nm", fixture("ladder_body_notch_5nm", "ladder_vth"), 1,
     [("ladder", "FAIL", "body 2 is not a plain 1.000 x 38.500 um rectangle: 38.490 um2")]),
    ("ladder_sparse_taps", drawn("fx_ladder_sparse"), 0,
     [("ladder", "PASS", "5 units of 0.500 x 4.000 um in series from BOT to TOP, T2 at their nodes")]),
    ("ladder_unit_strapped", drawn_edit("ladder_unit_strapped", "fx_ladder_sparse"), 1,
     [("ladder", "FAIL", "unit 4 is shorted, both its heads on net")]),
    ("ladder_units_bridged", drawn_edit("ladder_units_bridged", "fx_ladder_sparse"), 1,
     [("ladder", "FAIL", "like node 1, so units 2 to 3 are shorted")]),

    # a mirror letter with one unit too many names that letter only
    ("mirror_a_end", drawn("fx_mirror_a_end"), 1,
     [("units", "FAIL", "A holds 3 units (6 fingers), the dict gives 2"),
      ("centroid", "FAIL", "A dx +2053.33 nm from the centre"),
      ("centroid", "NOT", r"[RB] d[xy] [-+][0-9.]+ nm from the centre")]),
    ("mirror_b_start", drawn("fx_mirror_b_start"), 1,
     [("units", "FAIL", "B holds 3 units (6 fingers), the dict gives 2"),
      ("centroid", "FAIL", "B dx -2053.33 nm from the centre"),
      ("centroid", "NOT", r"[RA] d[xy] [-+][0-9.]+ nm from the centre")]),

    # device rows
    ("row_buffer_cells", ["row_n_hold"], 0,
     [("row", "PASS", "fingers rep_sw_p 5, rep_sw_n 5, hold 1, sw_g6 2 of 1.000/0.130 um on their own nets"),
      ("dummies", "PASS", "1 row, dummy gates at the ends 1+1"),
      ("ring", "PASS", "17 gates in the hole of a closed ring of their kind, outer ptap ring on B with 1 hole")]),
    ("row_base", drawn("fx_row_base"), 0,
     [("row", "PASS", "fingers a 3, b 3, c 2 of 1.000/0.130 um on their own nets, side by side in the dict's order"),
      ("labels", "PASS", "ports da ga s db gb dc gc sc B labelled"),
      ("dummies", "PASS", "1 row, dummy gates at the ends 1+1")]),
    ("row_finger_fewer", drawn_edit("fx_row_fewer", "fx_row_base"), 1,
     [("row", "FAIL", "a holds 2 fingers, the dict gives 3")]),
    ("row_finger_more", drawn_edit("fx_row_more", "fx_row_base"), 1,
     [("row", "FAIL", "a holds 4 fingers, the dict gives 3")]),
    ("row_drain_moved", drawn_edit("row_drain_moved", "fx_row_base"), 1,
     [("row", "FAIL", "has its gate on ga between"), ("row", "FAIL", "which is no device of the dict"),
      ("row", "FAIL", "a holds 1 finger, the dict gives 3")]),
    ("row_dummy_as_finger", drawn_edit("row_dummy_as_finger", "fx_row_base"), 1,
     [("row", "FAIL", "has its gate on ga between"),
      ("dummies", "FAIL", "ends in 0 dummy gates at its start and 1 at its end, expected 1")]),
    ("row_dummies_two", drawn("fx_row_dummies"), 0,
     [("dummies", "PASS", "1 row, dummy gates at the ends 2+2")]),
    ("row_dummy_extra_both", drawn_edit("fx_row_dummies", "fx_row_base"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 2 at its end, expected 1 at each"),
      ("row", "PASS", "fingers a 3, b 3, c 2")]),
    ("row_dummy_extra_start", drawn_edit("row_dummy_extra_start", "fx_row_base"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 1 at its end, expected 1 at each"),
      ("row", "PASS", "fingers a 3, b 3, c 2")]),
    ("row_dummy_extra_end", drawn_edit("row_dummy_extra_end", "fx_row_base"), 1,
     [("dummies", "FAIL", "ends in 1 dummy gates at its start and 2 at its end, expected 1 at each"),
      ("row", "PASS", "fingers a 3, b 3, c 2")]),
    ("row_dummy_fewer_end", drawn_edit("row_dummy_extra_start", "fx_row_dummies"), 1,
     [("dummies", "FAIL", "ends in 2 dummy gates at its start and 1 at its end, expected 2 at each")]),
    ("row_dummy_fewer_both", drawn_edit("fx_row_base", "fx_row_dummies"), 1,
     [("dummies", "FAIL", "ends in 1 dummy gates at its start and 1 at its end, expected 2 at each")]),
    ("row_order", ["--gds", f"{FIXTURES}/fx_row_base.gds", "--dict", f"{INPUTS}/bad/fx_row_order.dict",
                   "--netlist", f"{INPUTS}/cells/fx_row_base.spice", "fx_row_base"], 1,
     [("row", "FAIL", "the devices lie in the order a b c, the dict gives a c b")]),
    ("row_wider", ["--gds", f"{FIXTURES}/fx_row_base.gds", "--dict", f"{INPUTS}/bad/fx_row_wide.dict",
                   "--netlist", f"{INPUTS}/cells/fx_row_base.spice", "fx_row_base"], 1,
     [("row", "FAIL", "is W/L 1.000/0.130 um, not 1.500/0.130")]),
    ("row_other_type", ["--gds", f"{FIXTURES}/fx_row_base.gds", "--dict", f"{INPUTS}/bad/fx_row_pmos.dict",
                        "--netlist", f"{INPUTS}/cells/fx_row_base.spice", "fx_row_base"], 1,
     [("row", "FAIL", "is sg13_lv_nmos, not sg13_lv_pmos")]),
    ("row_garbled_devices", ["--dict", f"{INPUTS}/bad/row_garbled_devices.dict", "row_min"], 1,
     [("row", "FAIL", "is not a list of name and finger count")]),
    ("row_two_nets", ["--dict", f"{INPUTS}/bad/row_two_nets.dict", "row_min"], 1,
     [("row", "FAIL", "nets of 'c' are not three nets")]),
    ("row_no_nets", ["--dict", f"{INPUTS}/bad/row_no_nets.dict", "row_min"], 1,
     [("read", "FAIL", "the row rule needs the key 'nets'")]),

    # labels and files
    ("no_labels", fixture("no_labels", "pair_n_1d"), 1,
     [("labels", "FAIL", "no labelled net for port DA DB GA GB S B")]),
    ("no_ga_label", fixture("no_ga_label", "pair_n_1d"), 1,
     [("labels", "FAIL", "no labelled net for port GA"), ("centroid", "FAIL", "0 gates on A")]),
    ("empty_gds", fixture("empty", "pair_n_1d"), 1, [("read", "FAIL", "holds no shapes")]),
    ("garbled_gds", fixture("garbled", "pair_n_1d"), 1, [("read", "FAIL", "garbled.gds")]),
    ("missing_gds", fixture("missing", "pair_n_1d"), 1, [("read", "FAIL", "missing.gds")]),
    ("wrong_top_cell", ["--gds", "build/gds/pair_n_2d.gds"] + cell_files("pair_n_1d") + ["pair_n_1d"], 1,
     [("read", "FAIL", "top cell is 'pair_n_2d', expected 'pair_n_1d'")]),
    ("two_pairs", ["--gds", f"{FIXTURES}/two_pairs.gds"] + cell_files("pair_n_1d") + ["two_pairs"], 1,
     [("read", "FAIL", "top cell 'two_pairs' holds 2 instances of subcells")]),
    ("wrapped_pair", ["--gds", f"{FIXTURES}/wrapped_pair.gds"] + cell_files("pair_n_1d") + ["pair_n_1d"], 1,
     [("read", "FAIL", "top cell 'pair_n_1d' holds 1 instance of a subcell")]),
    ("missing_dict", ["--dict", f"{INPUTS}/bad/missing.dict", "pair_n_1d"], 1,
     [("read", "FAIL", "missing.dict")]),
    ("garbled_dict", ["--dict", f"{INPUTS}/bad/bad_braces.dict", "pair_n_1d"], 1,
     [("read", "FAIL", "unbalanced braces")]),
    ("unknown_primitive", ["--dict", f"{INPUTS}/bad/bad_primitive.dict", "pair_n_1d"], 1,
     [("read", "FAIL", "no layout rules for primitive 'pair_of_pears'")]),
    ("quoted_dict", ["--dict", f"{INPUTS}/bad/quoted.dict", "pair_n_1d"], 1,
     [("read", "FAIL", "quotes and backslashes are not read")]),
    ("dict_without_dummies", ["--dict", f"{INPUTS}/bad/no_dummies.dict", "pair_n_1d"], 1,
     [("read", "FAIL", "the dummies rule needs a count 'dummies N'")]),
    ("missing_netlist", ["--netlist", f"{INPUTS}/bad/missing.spice", "pair_n_1d"], 1,
     [("read", "FAIL", "missing.spice")]),
    ("netlist_without_subckt", ["--netlist", f"{INPUTS}/bad/no_subckt.spice", "pair_n_1d"], 1,
     [("read", "FAIL", "no '.subckt pair_n_1d' line")]),
]


def centroids(output):
    """A and B centroids from the check's centroid line."""
    match = re.search(r"centroid\s+\w+\s+.*A \(([-\d.]+), ([-\d.]+)\) B \(([-\d.]+), ([-\d.]+)\)", output)
    if not match:
        return None
    ax, ay, bx, by = (float(v) for v in match.groups())
    return (ax, ay), (bx, by)


def run_case(case):
    name, args, want_rc, lines = case
    result = subprocess.run(CHECK + args, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    problems = []
    if result.returncode != want_rc:
        problems.append(f"exit {result.returncode}, expected {want_rc}")
    for rule, verdict, text in lines:
        if verdict == "NOT":
            if re.search(rf"^\S+\s+{rule}\s+\S+\s+.*{text}", output, re.M):
                problems.append(f"a '{rule}' line matches '{text}'")
            continue
        pattern = re.compile(rf"^\S+\s+{rule}\s+{verdict}\s+.*{re.escape(text)}", re.M)
        if not pattern.search(output):
            problems.append(f"no '{rule} {verdict}' line with '{text}'")
    if "Traceback" in output or "the check stopped" in output:
        problems.append("the check crashed")
    return name, problems, output


def hand_case(cell, args):
    """The check's centroids against the hand values, within 0.5 nm."""
    result = subprocess.run(CHECK + args, capture_output=True, text=True, timeout=300)
    found = centroids(result.stdout)
    if found is None:
        return [f"no centroid line in: {result.stdout.strip()}"]
    want = HAND[cell]
    problems = []
    for side, got, hand in zip("AB", found, want):
        if abs(got[0] - hand[0]) > 0.0005 or abs(got[1] - hand[1]) > 0.0005:
            problems.append(f"{side} at {got}, hand value {hand}")
    return problems


def verdicts(args):
    """Exit status and each rule's verdict of one check run."""
    result = subprocess.run(CHECK + args, capture_output=True, text=True, timeout=300)
    rules = dict(re.findall(r"^\S+\s+(\w+)\s+(PASS|FAIL)\s", result.stdout, re.M))
    crashed = "Traceback" in result.stdout + result.stderr or "the check stopped" in result.stdout
    return result.returncode, rules, crashed


def orient_case(subject):
    """Every orientation of one layout must get the unrotated verdict, rule by rule."""
    name, args = subject
    gds = args.index("--gds") + 1
    want_rc, want, crashed = verdicts(args)
    if crashed or not want:
        return f"orient_{name}", [f"the unrotated run gave no verdicts (exit {want_rc})"]
    problems = []
    for tag in ORIENTATIONS:
        turned = list(args)
        turned[gds] = f"{FIXTURES}/orient/{name}.{tag}.gds"
        rc, got, crashed = verdicts(turned)
        if crashed:
            problems.append(f"{tag}: the check crashed")
        elif rc != want_rc or got != want:
            changed = [f"{rule} {got.get(rule, 'none')}" for rule in want if got.get(rule) != want[rule]]
            problems.append(f"{tag}: exit {rc}, {', '.join(changed) or 'rules differ'} "
                            f"where unrotated gives exit {want_rc}")
    return f"orient_{name}", problems


def main():
    tally = Tally(HERE)
    with ThreadPoolExecutor(max_workers=4) as pool:
        for name, problems, output in pool.map(run_case, CASES):
            tally(name, problems, output, lines=8)

    # eight orientations of every cell and of the failing fixtures
    subjects = [(cell, ["--gds", gds, cell]) for cell, gds in oriented_subjects()]
    subjects += [(name, FAULT_ARGS[name]) for name in ORIENTED_FAULTS]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        for name, problems in pool.map(orient_case, subjects):
            tally(name, problems)

    hand_args = {
        "pair_n_2d": ["pair_n_2d"],
        "fx_2d_up": drawn("fx_2d_up"),
        "fx_2d_down": drawn("fx_2d_down"),
        "fx_aabb": drawn("fx_aabb"),
        "fx_bbaa": drawn("fx_bbaa"),
    }
    for cell, args in hand_args.items():
        tally(f"hand_centroid_{cell}", hand_case(cell, args))

    return tally.summary()


if __name__ == "__main__":
    sys.exit(main())
