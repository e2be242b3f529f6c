# Tests of the primitives' dict checks (design review DR-13), run in Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/dicts.tcl
# A bad dict must raise a Tcl error naming the key and the rule, and leave no file behind;
# a good dict must leave exactly one .mag. The last line is "N passed, N failed".
set top [file normalize [file dirname [file dirname [info script]]]]
lappend auto_path [file join $top tomecells]
package require tomecells

set out [file join $top build tests dicts]
file delete -force $out
file mkdir $out
set passed 0
set failed 0

proc report {ok name why} {
    global passed failed
    if {$ok} { incr passed; puts "ok   $name" } else { incr failed; puts "FAIL $name: $why" }
}

# every file under the output folder, hidden ones included
proc files_in {dir} {
    set r {}
    foreach f [glob -nocomplain -directory $dir * .*] {
        set t [file tail $f]
        if {$t eq "." || $t eq ".."} continue
        lappend r $t
    }
    return [lsort $r]
}

# bad NAME PRIM DICT KEY RULE ?CELL?: the call fails, its message names 'KEY' and matches RULE,
# and the output folder stays empty.
proc bad {name prim params key rule {cell ""}} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    if {$cell eq ""} { set cell cell_$name }
    set rc [catch {tomecells::$prim $cell $params $dir} msg]
    set left [files_in $dir]
    if {$rc == 0} {
        report 0 $name "accepted a bad dict"
    } elseif {![string match "*key '$key'*" $msg]} {
        report 0 $name "message does not name key '$key': $msg"
    } elseif {![regexp -- $rule $msg]} {
        report 0 $name "message does not give the rule /$rule/: $msg"
    } elseif {[llength $left]} {
        report 0 $name "left files behind: $left"
    } else {
        report 1 $name ""
    }
}

# good NAME PRIM DICT: exactly one file, NAME.mag, is written.
proc good {name prim params} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    set rc [catch {tomecells::$prim $name $params $dir} msg]
    set left [files_in $dir]
    if {$rc} {
        report 0 $name "refused a good dict: $msg"
    } elseif {$left ne [list $name.mag]} {
        report 0 $name "wrote '$left', not one $name.mag"
    } else {
        report 1 $name ""
    }
}

# a crash of the test itself is a failure, never a pass
if {[catch {
    set pair {device sg13_lv_nmos w 2.0 l 0.5 fingers 2 units 2 pattern ABBA dummies 2}
    set ring {type ptap inner {0 0 4 3} width 0.5 net VSS}

    # diff_pair
    bad pair_unknown_key   diff_pair [dict merge $pair {wdith 2.0}]          wdith   {unknown key}
    bad pair_nokit         diff_pair [dict merge $pair {device nokit}]       device  {not one of}
    bad pair_rppd          diff_pair [dict merge $pair {device rppd}]        device  {not one of}
    bad pair_w_off_grid    diff_pair [dict merge $pair {w 2.001}]            w       {off the 5 nm grid}
    bad pair_l_off_grid    diff_pair [dict merge $pair {l 0.502}]            l       {off the 5 nm grid}
    bad pair_l_under_min   diff_pair [dict merge $pair {l 0.12}]             l       {under the minimum of 0.13}
    bad pair_w_under_min   diff_pair [dict merge $pair {w 0.10}]             w       {under the minimum of 0.15}
    bad pair_w_uncontacted diff_pair [dict merge $pair {w 0.25}]             w       {under the minimum of 0.3}
    bad pair_w_not_number  diff_pair [dict merge $pair {w wide}]             w       {not a positive size}
    bad pair_aabb          diff_pair [dict merge $pair {pattern AABB}]       pattern {not common-centroid}
    bad pair_2d_offset     diff_pair [dict merge $pair {pattern ABAB/ABAB units 4}] pattern {not common-centroid}
    bad pair_2d_rows_y     diff_pair [dict merge $pair {pattern AA/BB units 2}] pattern {not common-centroid}
    bad pair_units_3       diff_pair [dict merge $pair {units 3}]            pattern {does not divide units = 3}
    bad pair_a_b_unequal   diff_pair [dict merge $pair {pattern ABBAB}]      pattern {equal counts}
    bad pair_ragged_rows   diff_pair [dict merge $pair {pattern ABBA/BA}]    pattern {differ in length}
    bad pair_letter        diff_pair [dict merge $pair {pattern ABCA}]       pattern {letters A and B}
    bad pair_odd_fingers   diff_pair [dict merge $pair {fingers 3}]          fingers {odd}
    bad pair_no_dummy      diff_pair [dict merge $pair {dummies 0}]          dummies {whole count of at least 1}
    bad pair_half_unit     diff_pair [dict merge $pair {units 1.5}]          units   {whole count}
    bad pair_garbled       diff_pair {device sg13_lv_nmos w}                 (dict)  {not a Tcl dict}
    good pair_good_1d      diff_pair $pair
    good pair_good_2d      diff_pair [dict merge $pair {pattern ABBA/BAAB units 4}]
    good pair_good_tiled   diff_pair [dict merge $pair {pattern AB/BA units 4}]

    # guard_ring
    bad ring_unknown_key   guard_ring [dict merge $ring {colour red}]       colour  {unknown key}
    bad ring_type          guard_ring [dict merge $ring {type nokit}]       type    {not ptap or ntap}
    bad ring_width_min     guard_ring [dict merge $ring {width 0.25}]       width   {under the minimum of 0.3}
    bad ring_width_grid    guard_ring [dict merge $ring {width 0.503}]      width   {off the 5 nm grid}
    bad ring_inner_short   guard_ring [dict merge $ring {inner {0 0 4}}]    inner   {not a box}
    bad ring_inner_grid    guard_ring [dict merge $ring {inner {0 0 4.001 3}}] inner {off the 5 nm grid}
    bad ring_inner_small   guard_ring [dict merge $ring {inner {0 0 0.2 3}}] inner  {under 0.3 um}
    bad ring_garbled       guard_ring {type}                                (dict)  {not a Tcl dict}
    good ring_good_ptap    guard_ring $ring
    good ring_good_ntap    guard_ring [dict merge $ring {type ntap net VDD}]

    # a bad cell name is refused before anything is written
    bad cell_name_space    diff_pair $pair (cell) {not a plain identifier} "pair one"
    bad cell_name_path     diff_pair $pair (cell) {not a plain identifier} "../pair"
} msg]} {
    puts "FAIL (crash): $msg"
    incr failed
}

puts "$passed passed, $failed failed"
if {$failed} { exit 1 }
quit -noprompt
