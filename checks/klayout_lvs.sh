#!/usr/bin/env bash
# KLayout LVS of one cell

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
start=$(date +%s.%N)

# print the verdict line and leave
finish() {
    local verdict=$1 reason=$2
    local seconds
    seconds=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')
    echo "$cell klayout_lvs $verdict $reason $seconds s"
    [ "$verdict" = PASS ]
}

# read the arguments
if [ $# -lt 1 ] || [ $# -gt 3 ] || [ -z "$1" ]; then
    echo "usage: $0 CELL [GDS] [NETLIST]" >&2
    exit 2
fi
cell=$1
gds=${2:-$root/build/gds/$cell.gds}
netlist=${3:-$root/cells/$cell.spice}
run_dir=${LVS_RUN_DIR:-$root/build/lvs/$cell}
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# check the inputs
[ -n "$PDK_ROOT" ] || { finish FAIL "PDK_ROOT is not set"; exit 1; }
[ -n "$PYTHON_EXE" ] || { finish FAIL "PYTHON_EXE is not set"; exit 1; }
[ -f "$deck" ] || { finish FAIL "no run_lvs.py at $deck"; exit 1; }
[ -e "$gds" ] || { finish FAIL "GDS $gds not found"; exit 1; }
[ -f "$gds" ] || { finish FAIL "GDS $gds is not a file"; exit 1; }
[ -e "$netlist" ] || { finish FAIL "netlist $netlist not found"; exit 1; }
[ -f "$netlist" ] || { finish FAIL "netlist $netlist is not a file"; exit 1; }

# clear the last run
# Only the files a run writes are removed, because LVS_RUN_DIR may name a folder that holds other work.
mkdir -p "$run_dir" || { finish FAIL "cannot make $run_dir"; exit 1; }
rm -f "$run_dir/$cell.gds" "$run_dir/$cell.cdl" "$run_dir/$cell.log" "$run_dir/$cell.lvsdb" \
    "$run_dir/${cell}_extracted.cir" "$run_dir/run_lvs.out" "$run_dir"/lvs_run_*.log

# write the CDL
# The deck reads a kit MOS called as a subcircuit (XA1 ... sg13_lv_nmos) as nothing at all and then
# compares against an empty reference, so those calls are turned into M elements (XA1 to MXA1).
# It also drops a layout transistor whose four terminals share one net (a MOSCAP's dummy) but keeps
# the same transistor in the reference, so such lines become comments. Kit poly resistors called as
# subcircuits (XR1 ... rppd) are read as nothing too, so they become R elements (RXR1), and a
# resistor with both ends and its body on one net (a ladder's dummy) becomes a comment.
awk '
    function flush() {
        if (!holding) return
        line = held
        sub(/^[ \t]+/, "", line)
        if (line ~ /^[XxMm]/) {
            probe = line
            gsub(/[ \t]*=[ \t]*/, "=", probe)
            sub(/[ \t\r]+$/, "", probe)
            count = split(probe, word, /[ \t]+/)
            model = word[count]
            for (i = 2; i <= count; i++)
                if (index(word[i], "=")) { model = word[i - 1]; break }
            if (tolower(model) in mos) {
                if (line ~ /^[Xx]/) held = "M" line
                if (count >= 6 && word[2] == word[3] && word[2] == word[4] && word[2] == word[5])
                    held = "* shorted: " held
            }
            if (tolower(model) in res) {
                if (line ~ /^[Xx]/) held = "R" line
                if (count >= 5 && word[2] == word[3] && word[2] == word[4])
                    held = "* shorted: " held
            }
        }
        print held
        holding = 0
    }
    BEGIN {
        mos["sg13_lv_nmos"]; mos["sg13_lv_pmos"]
        mos["sg13_hv_nmos"]; mos["sg13_hv_pmos"]
        res["rppd"]; res["rsil"]; res["rhigh"]
    }
    /^[ \t]*\+/ && holding {
        rest = $0
        sub(/^[ \t]*\+[ \t]*/, "", rest)
        held = held " " rest
        next
    }
    { flush(); held = $0; holding = 1 }
    END { flush() }
' "$netlist" > "$run_dir/$cell.cdl" || { finish FAIL "cannot write $run_dir/$cell.cdl"; exit 1; }

# refuse a netlist without the cell
if ! awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { found = 1 } END { exit !found }' \
    "$run_dir/$cell.cdl"; then
    finish FAIL "netlist $netlist has no .subckt $cell"
    exit 1
fi

# link the layout
# The deck names its log and report after the layout file, so the link fixes them to CELL.log and CELL.lvsdb.
ln -sf "$(realpath "$gds")" "$run_dir/$cell.gds"

# run the deck
timeout -k 10 600 "$PYTHON_EXE" "$deck" --layout="$run_dir/$cell.gds" --netlist="$run_dir/$cell.cdl" \
    --run_dir="$run_dir" --topcell="$cell" > "$run_dir/run_lvs.out" 2>&1
status=$?

# judge the run
# run_lvs.py exits 0 on a mismatch as well, so the verdict is read from the log.
log=$run_dir/$cell.log
report=$run_dir/$cell.lvsdb
if [ $status -eq 124 ] || [ $status -eq 137 ]; then
    finish FAIL "timed out after 600 s"
elif [ $status -ne 0 ]; then
    finish FAIL "run_lvs.py exit $status"
elif [ ! -s "$log" ]; then
    finish FAIL "no run log $log"
elif grep -q "Netlists don't match" "$log"; then
    finish FAIL "netlists don't match"
elif ! grep -q "Congratulations! Netlists match." "$log"; then
    finish FAIL "no verdict in $log"
elif [ ! -s "$report" ]; then
    finish FAIL "no report $report"
else
    finish PASS "netlists match"
fi
