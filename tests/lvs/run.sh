#!/usr/bin/env bash
# KLayout LVS tests

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here=$root/tests/lvs
inputs=$root/tests/cases/lvs
out=$root/build/tests/lvs
lvs=$root/checks/klayout_lvs.sh
gds=$root/build/gds
jobs_at_once=8

rm -rf "$out"
mkdir -p "$out"
cases=()

# read the listed misses
misses=" "
if [ -f "$here/known_misses" ]; then
    misses=" $(tr -s ' \t\r\n' ' ' < "$here/known_misses") "
fi
listed() { [[ $misses == *" $1 "* ]]; }

# record one result and print it
record() {
    local name=$1 why=$2
    if [ -z "$why" ]; then
        echo ok > "$out/$name/result"
        if listed "$name"; then echo "ok $name (listed in known_misses)"; else echo "ok $name"; fi
    elif listed "$name"; then
        echo "miss $why" > "$out/$name/result"
        echo "miss $name (listed)"
    else
        echo "FAIL $why" > "$out/$name/result"
        echo "FAIL $name: $why"
    fi
}

# run the check in the case folder and judge its line
verdict_case() {
    local name=$1 want=$2 reason=$3 cell=$4
    shift 4
    local dir=$out/$name output status lines verdict=none given=none
    output=$(LVS_RUN_DIR=$dir/run "$lvs" "$cell" "$@" 2> "$dir/stderr")
    status=$?
    lines=$(printf '%s' "$output" | grep -c '')
    if [[ $output =~ ^$cell\ klayout_lvs\ (PASS|FAIL)\ (.+)\ [0-9]+\.[0-9]\ s$ ]]; then
        verdict=${BASH_REMATCH[1]}
        given=${BASH_REMATCH[2]}
    fi
    if [ "$lines" -ne 1 ]; then
        record "$name" "expected one line, got $lines (exit $status)"
    elif [ "$verdict" = none ]; then
        record "$name" "malformed line '$output'"
    elif [ "$verdict" != "$want" ]; then
        record "$name" "expected $want, got '$output'"
    elif [ "$want" = PASS ] && [ $status -ne 0 ]; then
        record "$name" "PASS with exit $status"
    elif [ "$want" = FAIL ] && [ $status -eq 0 ]; then
        record "$name" "FAIL with exit 0"
    elif ! [[ $given =~ $reason ]]; then
        record "$name" "reason '$given' does not match /$reason/"
    else
        record "$name" ""
    fi
}

# run the check and compare the CDL it wrote
rewrite_case() {
    local name=$1 cell=$2 netlist=$3 expected=$4
    local dir=$out/$name
    LVS_RUN_DIR=$dir/run "$lvs" "$cell" "$gds/$cell.gds" "$netlist" > "$dir/stdout" 2> "$dir/stderr"
    if [ ! -f "$dir/run/$cell.cdl" ]; then
        record "$name" "no CDL written"
    elif ! diff -u "$expected" "$dir/run/$cell.cdl" > "$dir/cdl.diff"; then
        record "$name" "CDL differs from $(basename "$expected"), see $dir/cdl.diff"
    else
        record "$name" ""
    fi
}

# start one case in the background
launch() {
    local name=$2
    cases+=("$name")
    mkdir -p "$out/$name"
    while [ "$(jobs -rp | wc -l)" -ge $jobs_at_once ]; do wait -n; done
    "$@" &
}

# make the inputs that are not committed
mkdir -p "$out/inputs"
echo "this is a text file, not a GDS" > "$out/inputs/pair_n_1d.gds"
"$PYTHON_EXE" -c '
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.top_cell().shapes(layout.layer(111, 0)).clear()
layout.write(sys.argv[2])
' "$gds/ladder_vth.gds" "$out/inputs/ladder_vth.gds" || echo "cannot write the ladder without EXTBlock"
: > "$out/inputs/empty.spice"

echo "LVS tests in $out"

# check the matching netlists
launch verdict_case match_n_1d PASS "netlists match" pair_n_1d "$gds/pair_n_1d.gds" "$root/cells/pair_n_1d.spice"
launch verdict_case match_p_1d PASS "netlists match" pair_p_1d "$gds/pair_p_1d.gds" "$root/cells/pair_p_1d.spice"
launch verdict_case match_moscap PASS "netlists match" moscap_p_6 "$gds/moscap_p_6.gds" "$root/cells/moscap_p_6.spice"
launch verdict_case match_mirror PASS "netlists match" mirror_taps "$gds/mirror_taps.gds" "$root/cells/mirror_taps.spice"
launch verdict_case match_ladder PASS "netlists match" ladder_vth "$gds/ladder_vth.gds" "$root/cells/ladder_vth.spice"

# check the faulty netlists
launch verdict_case a_finger_short FAIL "don't match" pair_n_1d "$gds/pair_n_1d.gds" "$inputs/pair_n_1d_a_short.spice"
launch verdict_case b_finger_short FAIL "don't match" pair_n_1d "$gds/pair_n_1d.gds" "$inputs/pair_n_1d_b_short.spice"
launch verdict_case gate_swap FAIL "don't match" pair_n_1d "$gds/pair_n_1d.gds" "$inputs/pair_n_1d_gate_swap.spice"
launch verdict_case moscap_unit_short FAIL "don't match" moscap_p_6 "$gds/moscap_p_6.gds" "$inputs/moscap_p_6_five.spice"
launch verdict_case mirror_a_short FAIL "don't match" mirror_tail "$gds/mirror_tail.gds" "$inputs/mirror_tail_a_short.spice"
launch verdict_case ladder_taps_swapped FAIL "don't match" ladder_vth "$gds/ladder_vth.gds" "$inputs/ladder_vth_taps_swapped.spice"
launch verdict_case ladder_no_extblock FAIL "don't match" ladder_vth "$out/inputs/ladder_vth.gds" "$root/cells/ladder_vth.spice"
launch verdict_case moscap_no_dummies PASS "netlists match" moscap_p_6 "$gds/moscap_p_6.gds" "$inputs/moscap_p_6_no_dummies.spice"

# check the refused inputs
launch verdict_case missing_netlist FAIL "not found" pair_n_1d "$gds/pair_n_1d.gds" "$out/inputs/absent.spice"
launch verdict_case empty_netlist FAIL "has no \.subckt pair_n_1d" pair_n_1d "$gds/pair_n_1d.gds" "$out/inputs/empty.spice"
launch verdict_case no_subckt FAIL "has no \.subckt pair_n_1d" pair_n_1d "$gds/pair_n_1d.gds" "$inputs/pair_n_1d_no_subckt.spice"
launch verdict_case other_cell_netlist FAIL "has no \.subckt pair_n_1d" pair_n_1d "$gds/pair_n_1d.gds" "$root/cells/pair_p_1d.spice"
launch verdict_case missing_gds FAIL "GDS .* not found" pair_n_1d "$out/inputs/absent.gds" "$root/cells/pair_n_1d.spice"
launch verdict_case text_gds FAIL "run_lvs.py exit [1-9]" pair_n_1d "$out/inputs/pair_n_1d.gds" "$root/cells/pair_n_1d.spice"

# check the CDL rewrite
launch rewrite_case cdl_rewrite pair_n_1d "$inputs/pair_n_1d_rewrite.spice" "$inputs/pair_n_1d_rewrite.cdl"
launch rewrite_case cdl_shorted moscap_p_6 "$inputs/moscap_p_6_rewrite.spice" "$inputs/moscap_p_6_rewrite.cdl"
launch rewrite_case cdl_resistor ladder_min "$inputs/ladder_min_rewrite.spice" "$inputs/ladder_min_rewrite.cdl"

wait

# count the results
passed=0
failed=0
for name in "${cases[@]}"; do
    result=$(head -n 1 "$out/$name/result" 2> /dev/null)
    case $result in
        ok) passed=$((passed + 1)) ;;
        miss*) ;;
        "")
            echo "FAIL $name: no result"
            failed=$((failed + 1))
            ;;
        *) failed=$((failed + 1)) ;;
    esac
done
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
