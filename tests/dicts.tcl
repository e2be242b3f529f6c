# Bad-dict tests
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

# Files left in a folder, hidden ones too
proc files_in {dir} {
    set names {}
    foreach f [glob -nocomplain -directory $dir * .*] {
        set t [file tail $f]
        if {$t eq "." || $t eq ".."} continue
        lappend names $t
    }
    return [lsort $names]
}

# Run a call in its own folder; it must fail, name the key, give the rule and leave nothing
proc refused {name key rule call} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    set rc [catch {{*}$call $dir} msg]
    set left [files_in $dir]
    if {$rc == 0} {
        report 0 $name "accepted"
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

# Run a call in its own folder; it must write exactly CELL.mag
proc written {name cell call} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    set rc [catch {{*}$call $dir} msg]
    set left [files_in $dir]
    if {$rc} {
        report 0 $name "refused: $msg"
    } elseif {$left ne [list $cell.mag]} {
        report 0 $name "wrote '$left', not one $cell.mag"
    } else {
        report 1 $name ""
    }
}

proc bad {name prim params key rule {cell ""}} {
    if {$cell eq ""} { set cell cell_$name }
    refused $name $key $rule [list tomecells::$prim $cell $params]
}

proc good {name prim params} {
    written $name $name [list tomecells::$prim $name $params]
}

proc bad_file {name key rule} {
    global top
    refused $name $key $rule [list tomecells::cell_from_file [file join $top tests cases cell_files $name.dict]]
}

proc good_file {name} {
    global top
    written $name $name [list tomecells::cell_from_file [file join $top tests cases cell_files $name.dict]]
}

# Bounding box of the cell open in the window, microns
proc open_box {} {
    select top cell
    set b [box values]
    select clear
    return $b
}

# Generate a cell twice in one session; the file and the open cell must be the second one
proc regenerated {name first second} {
    global out
    set dir [file join $out $name]
    file mkdir $dir
    if {[catch {
        tomecells::diff_pair $name $first $dir
        set box1 [open_box]
        tomecells::diff_pair $name $second $dir
        set box2 [open_box]
        set open [cellname list self]
        load [file join $dir $name] -silent
        set box3 [open_box]
    } msg]} {
        report 0 $name "second call failed: $msg"
    } elseif {$box1 eq $box2} {
        report 0 $name "the open cell kept the first geometry $box1"
    } elseif {$open ne $name} {
        report 0 $name "the open cell is '$open', not $name"
    } elseif {$box3 ne $box2} {
        report 0 $name "the file holds $box3, the open cell $box2"
    } elseif {[files_in $dir] ne [list $name.mag]} {
        report 0 $name "left '[files_in $dir]', not one $name.mag"
    } else {
        report 1 $name ""
    }
}

# A crash of the script counts as a failure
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

    # cell names
    bad cell_name_space    diff_pair $pair (cell) {not a plain identifier} "pair one"
    bad cell_name_path     diff_pair $pair (cell) {not a plain identifier} "../pair"

    # non-finite and non-decimal numbers
    bad pair_w_nan         diff_pair [dict merge $pair {w NaN}]              w       {not a finite size}
    bad pair_w_inf         diff_pair [dict merge $pair {w Inf}]              w       {not a finite size}
    bad pair_l_minus_inf   diff_pair [dict merge $pair {l -Inf}]             l       {not a finite size}
    bad pair_w_overflow    diff_pair [dict merge $pair {w 1e400}]            w       {not a finite size}
    bad pair_w_hex         diff_pair [dict merge $pair {w 0x2}]              w       {not a positive size}
    bad pair_w_octal       diff_pair [dict merge $pair {w 010}]              w       {leading zero}
    bad pair_l_octal       diff_pair [dict merge $pair {l 00.5}]             l       {leading zero}
    bad pair_units_octal   diff_pair [dict merge $pair {units 010}]          units   {whole count}
    bad pair_units_inf     diff_pair [dict merge $pair {units Inf}]          units   {whole count}
    bad ring_width_nan     guard_ring [dict merge $ring {width NaN}]        width   {not a finite size}
    bad ring_inner_nan     guard_ring [dict merge $ring {inner {0 0 NaN 3}}] inner  {not a finite}
    bad ring_inner_inf     guard_ring [dict merge $ring {inner {0 0 4 Inf}}] inner  {not a finite}
    bad ring_inner_garbled guard_ring [dict merge $ring [list inner "0 0 \{4 3"]] inner  {not a box}
    bad ring_port_octal    guard_ring [dict merge $ring {port 010}]         port    {whole count}

    # moscap_array
    set cap {device sg13_lv_pmos w 4.0 l 2.0 units 6 pattern CCC/CCC dummies 1}
    bad cap_unknown_key    moscap_array [dict merge $cap {fingers 2}]        fingers {unknown key}
    bad cap_nokit          moscap_array [dict merge $cap {device nokit}]     device  {not one of}
    bad cap_rppd           moscap_array [dict merge $cap {device rppd}]      device  {not one of}
    bad cap_w_off_grid     moscap_array [dict merge $cap {w 4.002}]          w       {off the 5 nm grid}
    bad cap_l_off_grid     moscap_array [dict merge $cap {l 2.0001}]         l       {off the 5 nm grid}
    bad cap_l_under_min    moscap_array [dict merge $cap {l 0.12}]           l       {under the minimum of 0.13}
    bad cap_w_uncontacted  moscap_array [dict merge $cap {w 0.25}]           w       {under the minimum of 0.3}
    bad cap_w_nan          moscap_array [dict merge $cap {w NaN}]            w       {not a finite size}
    bad cap_l_inf          moscap_array [dict merge $cap {l Inf}]            l       {not a finite size}
    bad cap_units_octal    moscap_array [dict merge $cap {units 06}]         units   {leading zero}
    bad cap_one_too_many   moscap_array [dict merge $cap {units 5}]          pattern {holds 6 units, not units = 5}
    bad cap_one_too_few    moscap_array [dict merge $cap {units 7}]          pattern {holds 6 units, not units = 7}
    bad cap_letter         moscap_array [dict merge $cap {pattern CAC/CCC}]  pattern {rows of the letter C}
    bad cap_ragged_rows    moscap_array [dict merge $cap {pattern CCCC/CC}]  pattern {differ in length}
    bad cap_no_dummies     moscap_array [dict merge $cap {dummies 0}]        dummies {at least 1}
    bad cap_ring_thin      moscap_array [dict merge $cap {ring 0.25}]        ring    {under the minimum of 0.3}
    bad cap_repeated_l     moscap_array [concat $cap {l 3.0}]               l       {given twice}
    good cap_nmos          moscap_array [dict merge $cap {device sg13_lv_nmos}]

    # upper limits: one case at each limit and one just past it
    bad pair_w_over        diff_pair [dict merge $pair {w 100.005}]          w       {over the maximum of 100}
    good pair_w_at_max     diff_pair [dict merge $pair {w 100}]
    bad pair_l_over        diff_pair [dict merge $pair {l 50.005}]           l       {over the maximum of 50}
    good pair_l_at_max     diff_pair [dict merge $pair {l 50}]
    bad pair_fingers_over  diff_pair [dict merge $pair {fingers 65}]         fingers {over the maximum of 64}
    good pair_fingers_at_max diff_pair [dict merge $pair {fingers 64}]
    bad pair_units_over    diff_pair [dict merge $pair {units 129 fingers 2}] units  {over the maximum of 128}
    good pair_units_at_max diff_pair [dict merge $pair {units 128 fingers 2}]
    bad pair_side_over     diff_pair [dict merge $pair {units 43 fingers 6}] units   {258 fingers a side, over the maximum of 256}
    good pair_side_at_max  diff_pair [dict merge $pair {units 64 fingers 4}]
    bad pair_area_over     diff_pair [dict merge $pair {w 10.005 l 5 fingers 4 units 10}] units {2001.* um2 of gate a side, over the maximum of 2000}
    good pair_area_at_max  diff_pair [dict merge $pair {w 10 l 5 fingers 4 units 10}]
    bad pair_dummies_over  diff_pair [dict merge $pair {dummies 9}]          dummies {over the maximum of 8}
    good pair_dummies_at_max diff_pair [dict merge $pair {dummies 8}]
    bad pair_ring_over     diff_pair [dict merge $pair {ring 10.005}]        ring    {over the maximum of 10}
    good pair_ring_at_max  diff_pair [dict merge $pair {ring 10}]
    bad cap_l_1e3          moscap_array [dict merge $cap {l 1e3}]            l       {over the maximum of 50}
    bad cap_units_1e8      moscap_array [dict merge $cap {units 100000000}]  units   {over the maximum of 256}
    bad cap_w_over         moscap_array [dict merge $cap {w 100.005}]        w       {over the maximum of 100}
    good cap_w_at_max      moscap_array [dict merge $cap {w 100 l 1}]
    bad cap_l_over         moscap_array [dict merge $cap {l 50.005}]         l       {over the maximum of 50}
    good cap_l_at_max      moscap_array [dict merge $cap {l 50 w 1}]
    set c16 [join [lrepeat 16 [string repeat C 16]] /]
    bad cap_units_over     moscap_array [dict merge $cap [list units 257 w 1 pattern $c16]] units {over the maximum of 256}
    good cap_units_at_max  moscap_array [dict merge $cap [list units 256 w 1 pattern $c16]]
    bad cap_area_over      moscap_array [dict merge $cap {w 10.005 l 20 units 10 pattern CCCCC/CCCCC}] units {2001.* um2 of gate, over the maximum of 2000}
    good cap_area_at_max   moscap_array [dict merge $cap {w 10 l 20 units 10 pattern CCCCC/CCCCC}]
    bad cap_dummies_over   moscap_array [dict merge $cap {dummies 9}]        dummies {over the maximum of 8}
    good cap_dummies_at_max moscap_array [dict merge $cap {dummies 8}]
    bad cap_ring_over      moscap_array [dict merge $cap {ring 10.005}]      ring    {over the maximum of 10}
    good cap_ring_at_max   moscap_array [dict merge $cap {ring 10}]
    bad ring_width_over    guard_ring [dict merge $ring {width 10.005}]     width   {over the maximum of 10}
    good ring_width_at_max guard_ring [dict merge $ring {width 10}]
    bad ring_hole_over     guard_ring [dict merge $ring {inner {-500 0 500.005 3}}] inner {over the maximum of 1000}
    good ring_hole_at_max  guard_ring [dict merge $ring {inner {-500 0 500 3}}]
    bad ring_corner_over   guard_ring [dict merge $ring {inner {-1000.005 0 -999 3}}] inner {outside .*1000}
    good ring_corner_at_max guard_ring [dict merge $ring {inner {-1000 0 -999 3}}]
    bad ring_port_over     guard_ring [dict merge $ring {port 100}]         port    {over the maximum of 99}
    good ring_port_at_max  guard_ring [dict merge $ring {port 99}]

    # mirror_array
    set mir {device sg13_lv_nmos w 2.0 l 1.0 fingers 2 ratio {R 2 A 2 B 2} pattern ABRRBA dummies 1 cascode {w 2.0 l 0.5}}
    bad mirror_unknown_key   mirror_array [dict merge $mir {widht 2.0}]         widht   {unknown key}
    bad mirror_nokit         mirror_array [dict merge $mir {device nokit}]      device  {not one of}
    bad mirror_rppd          mirror_array [dict merge $mir {device rppd}]       device  {not one of}
    bad mirror_w_off_grid    mirror_array [dict merge $mir {w 2.001}]           w       {off the 5 nm grid}
    bad mirror_l_under_min   mirror_array [dict merge $mir {l 0.12}]            l       {under the minimum of 0.13}
    bad mirror_w_under_min   mirror_array [dict merge $mir {w 0.25}]            w       {under the minimum of 0.3}
    bad mirror_w_nan         mirror_array [dict merge $mir {w NaN}]             w       {not a finite}
    bad mirror_l_inf         mirror_array [dict merge $mir {l Inf}]             l       {not a finite}
    bad mirror_fingers_odd   mirror_array [dict merge $mir {fingers 3}]         fingers {odd}
    bad mirror_pattern_a_more mirror_array [dict merge $mir {pattern AABRRBA}]  pattern {holds 3 units of A where the ratio gives 2}
    bad mirror_pattern_a_less mirror_array [dict merge $mir {pattern BRRBA}]    pattern {holds 1 unit of A where the ratio gives 2}
    bad mirror_ratio_a_more  mirror_array [dict merge $mir {ratio {R 2 A 3 B 2}}] pattern {holds 2 units of A where the ratio gives 3}
    bad mirror_ratio_a_less  mirror_array [dict merge $mir {ratio {R 2 A 1 B 2}}] pattern {holds 2 units of A where the ratio gives 1}
    bad mirror_ratio_no_r    mirror_array [dict merge $mir {ratio {A 2 B 2}}]   ratio   {no reference R}
    bad mirror_ratio_alone   mirror_array [dict merge $mir {ratio {R 2} pattern RR}] ratio {no output besides}
    bad mirror_ratio_letter  mirror_array [dict merge $mir {ratio {R 2 a 2}}]   ratio   {not a single capital letter}
    bad mirror_ratio_twice   mirror_array [dict merge $mir {ratio {R 2 A 2 A 2}}] ratio {given twice}
    bad mirror_ratio_zero    mirror_array [dict merge $mir {ratio {R 2 A 0 B 2}}] ratio {whole count of at least 1}
    bad mirror_ratio_odd_words mirror_array [dict merge $mir {ratio {R 2 A}}]   ratio   {not a dict}
    bad mirror_unknown_letter mirror_array [dict merge $mir {pattern ABRRBC}]   pattern {letter C, which the ratio does not name}
    bad mirror_ragged        mirror_array [dict merge $mir {pattern ABR/RBA/A}] pattern {differ in length}
    bad mirror_not_centroid  mirror_array [dict merge $mir {pattern RAABBR}]    pattern {centroid of A 1 unit left of the centre, and its count of 2 can sit on the centre}
    bad mirror_odd_far       mirror_array [dict merge $mir {ratio {R 2 A 3 B 3} pattern AAARRBBB}] pattern {odd count of 3 in 8 can come to 1/6 unit}
    good mirror_odd_least    mirror_array [dict merge $mir {ratio {R 2 A 3 B 3} pattern BAARRBBA}]
    bad mirror_cascode_key   mirror_array [dict merge $mir {cascode {w 2.0 q 1}}] cascode {unknown key 'q'}
    bad mirror_cascode_word  mirror_array [dict merge $mir {cascode yes}]       cascode {neither none nor a dict}
    bad mirror_cascode_l_min mirror_array [dict merge $mir {cascode {l 0.1}}]   cascode {l 0.1 um is under the minimum of 0.13}
    bad mirror_cascode_nan   mirror_array [dict merge $mir {cascode {w NaN}}]   cascode {not a finite}
    bad mirror_repeated_w    mirror_array [concat $mir {w 3.0}]                w       {given twice}
    good mirror_no_cascode   mirror_array [dict merge $mir {cascode none}]
    good mirror_pmos         mirror_array [dict merge $mir {device sg13_lv_pmos}]
    good mirror_empty        mirror_array {}

    # mirror_array limits
    bad mirror_w_over        mirror_array [dict merge $mir {w 100.005}]         w       {over the maximum of 100}
    good mirror_w_at_max     mirror_array [dict merge $mir {w 100 l 1 fingers 2 ratio {R 2 A 2} pattern ARRA}]
    bad mirror_l_over        mirror_array [dict merge $mir {l 50.005}]          l       {over the maximum of 50}
    good mirror_l_at_max     mirror_array [dict merge $mir {l 50 w 1 ratio {R 2 A 2} pattern ARRA}]
    bad mirror_fingers_over  mirror_array [dict merge $mir {fingers 66}]        fingers {over the maximum of 64}
    good mirror_fingers_at_max mirror_array [dict merge $mir {fingers 64 w 1 ratio {R 2 A 2} pattern ARRA}]
    bad mirror_side_over     mirror_array [dict merge $mir {fingers 64 w 1 ratio {R 1 A 4} pattern AARAA}] pattern {320 gate fingers, over the maximum of 256}
    bad mirror_count_over    mirror_array [dict merge $mir {ratio {R 2 A 257}}] ratio   {over the maximum of 256}
    set a16 [join [lrepeat 8 [string repeat AR 8]] /]/[join [lrepeat 8 [string repeat RA 8]] /]
    bad mirror_total_over    mirror_array [dict merge $mir [list w 1 ratio {R 128 A 129} pattern $a16]] ratio {257 units in all, over the maximum of 256}
    good mirror_total_at_max mirror_array [dict merge $mir [list w 1 ratio {R 128 A 128} pattern $a16 cascode none]]
    bad mirror_area_over     mirror_array [dict merge $mir {w 10.005 l 50 ratio {R 2 A 2} pattern ARRA}] ratio {2001.* um2 of gate for R, over the maximum of 2000}
    good mirror_area_at_max  mirror_array [dict merge $mir {w 10 l 50 ratio {R 2 A 2} pattern ARRA}]
    bad mirror_dummies_over  mirror_array [dict merge $mir {dummies 9}]         dummies {over the maximum of 8}
    good mirror_dummies_at_max mirror_array [dict merge $mir {dummies 8}]
    bad mirror_ring_over     mirror_array [dict merge $mir {ring 10.005}]       ring    {over the maximum of 10}
    good mirror_ring_at_max  mirror_array [dict merge $mir {ring 10}]
    bad mirror_cascode_w_over mirror_array [dict merge $mir {cascode {w 100.005}}] cascode {over the maximum of 100}

    # device_row
    set row {device sg13_lv_nmos w 1.0 l 0.13 devices {a 2 b 1} nets {a {da ga s} b {db gb s}} flip {} dummies 1 gap 1 ring 0.5}
    bad row_unknown_key      device_row [dict merge $row {widht 1.0}]           widht   {unknown key}
    bad row_nokit            device_row [dict merge $row {device nokit}]        device  {not one of}
    bad row_rppd             device_row [dict merge $row {device rppd}]         device  {not one of}
    bad row_w_off_grid       device_row [dict merge $row {w 1.001}]             w       {off the 5 nm grid}
    bad row_l_off_grid       device_row [dict merge $row {l 0.132}]             l       {off the 5 nm grid}
    bad row_l_under_min      device_row [dict merge $row {l 0.12}]              l       {under the minimum of 0.13}
    bad row_w_under_kit      device_row [dict merge $row {w 0.1}]               w       {under the minimum of 0.15}
    bad row_w_under_contact  device_row [dict merge $row {w 0.25}]              w       {under the minimum of 0.3}
    bad row_w_nan            device_row [dict merge $row {w NaN}]               w       {not a finite}
    bad row_l_inf            device_row [dict merge $row {l Inf}]               l       {not a finite}
    bad row_w_over           device_row [dict merge $row {w 100.005}]           w       {over the maximum of 100}
    good row_w_at_max        device_row [dict merge $row {w 100}]
    bad row_l_over           device_row [dict merge $row {l 50.005}]            l       {over the maximum of 50}
    good row_l_at_max        device_row [dict merge $row {l 50}]
    bad row_fingers_zero     device_row [dict merge $row {devices {a 0 b 1}}]   devices {whole count of at least 1}
    bad row_fingers_word     device_row [dict merge $row {devices {a two b 1}}] devices {whole count of at least 1}
    bad row_fingers_octal    device_row [dict merge $row {devices {a 02 b 1}}]  devices {leading zero}
    bad row_fingers_over     device_row [dict merge $row {devices {a 257 b 1}}] devices {over the maximum of 256}
    bad row_gates_over       device_row [dict merge $row {devices {a 255} nets {a {da ga s}}}] devices {holds 257 gates with its dummies, over the maximum of 256}
    good row_gates_at_max    device_row [dict merge $row {devices {a 254} nets {a {da ga s}}}]
    bad row_long             device_row [dict merge $row {l 49.61 devices {a 18} nets {a {da ga s}}}] devices {1000.10 um long with its dummies, over the maximum of 1000 um}
    good row_long_at_max     device_row [dict merge $row {l 49.605 devices {a 18} nets {a {da ga s}}}]
    bad row_area_over        device_row [dict merge $row {w 10.005 l 50 devices {a 4} nets {a {da ga s}}}] devices {2001.* um2 of gate for a, over the maximum of 2000}
    good row_area_at_max     device_row [dict merge $row {w 10 l 50 devices {a 4} nets {a {da ga s}}}]
    set many {}; set many_nets {}
    for {set i 1} {$i <= 33} {incr i} { lappend many d$i 1; lappend many_nets d$i [list n$i g$i s$i] }
    bad row_devices_over     device_row [dict merge $row [list devices $many nets $many_nets]] devices {33 devices, over the maximum of 32}
    good row_devices_at_max  device_row [dict merge $row [list devices [lrange $many 0 63] nets [lrange $many_nets 0 63]]]
    bad row_devices_empty    device_row [dict merge $row {devices {}}]          devices {not a list of device name and finger count}
    bad row_devices_odd      device_row [dict merge $row {devices {a 2 b}}]     devices {not a list of device name and finger count}
    bad row_devices_garbled  device_row [dict merge $row [list devices "a \{2"]] devices {not a list of device name and finger count}
    bad row_repeated_name    device_row [dict merge $row {devices {a 2 a 1}}]   devices {device 'a' is named twice}
    bad row_bad_name         device_row [dict merge $row {devices {1a 2 b 1}}]  devices {'1a' is not a device name}
    bad row_nets_missing     device_row [dict merge $row {nets {a {da ga s}}}]  nets    {device 'b' has no nets}
    bad row_nets_unknown     device_row [dict merge $row {nets {a {da ga s} b {db gb s} c {x y z}}}] nets {'c' is not a device of the row}
    bad row_nets_two         device_row [dict merge $row {nets {a {da ga} b {db gb s}}}] nets {needs three nets}
    bad row_nets_four        device_row [dict merge $row {nets {a {da ga s s2} b {db gb s}}}] nets {needs three nets}
    bad row_nets_ring        device_row [dict merge $row {nets {a {B ga s} b {db gb s}}}] nets {uses B, which is the ring's net}
    bad row_nets_bad_name    device_row [dict merge $row {nets {a {d-a ga s} b {db gb s}}}] nets {'d-a' of device 'a' is not a net name}
    bad row_nets_shorted     device_row [dict merge $row {nets {a {s ga s} b {db gb s}}}] nets {drain and source both on s}
    bad row_gate_on_source   device_row [dict merge $row {nets {a {da s s} b {db gb s}}}] nets {gate on its source s}
    bad row_same_nets        device_row [dict merge $row {nets {a {da ga s} b {s ga da}}}] nets {devices 'a' and 'b' sit on the same nets}
    bad row_nets_garbled     device_row [dict merge $row {nets {a}}]            nets    {not a dict of device name}
    bad row_flip_unknown     device_row [dict merge $row {flip {c}}]            flip    {'c' is not a device of the row}
    bad row_flip_twice       device_row [dict merge $row {flip {a a}}]          flip    {device 'a' is given twice}
    bad row_flip_garbled     device_row [dict merge $row [list flip "a \{"]]    flip    {not a list of device names}
    bad row_dummies_zero     device_row [dict merge $row {dummies 0}]           dummies {whole count of at least 1}
    bad row_dummies_over     device_row [dict merge $row {dummies 9}]           dummies {over the maximum of 8}
    good row_dummies_at_max  device_row [dict merge $row {dummies 8}]
    bad row_gap_zero         device_row [dict merge $row {gap 0}]               gap     {whole count of at least 1}
    bad row_gap_over         device_row [dict merge $row {gap 9}]               gap     {over the maximum of 8}
    good row_gap_at_max      device_row [dict merge $row {gap 8}]
    bad row_ring_thin        device_row [dict merge $row {ring 0.25}]           ring    {under the minimum of 0.3}
    bad row_ring_over        device_row [dict merge $row {ring 10.005}]         ring    {over the maximum of 10}
    good row_ring_at_max     device_row [dict merge $row {ring 10}]
    bad row_repeated_w       device_row [concat $row {w 2.0}]                   w       {given twice}
    bad row_garbled          device_row {device sg13_lv_nmos w}                 (dict)  {not a Tcl dict}
    good row_good            device_row $row
    good row_empty           device_row {}
    good row_pmos            device_row [dict merge $row {device sg13_lv_pmos}]
    good row_diode           device_row [dict merge $row {nets {a {da da s} b {db gb s}}}]
    good row_shared          device_row [dict merge $row {flip {a}}]

    # repeated keys
    bad pair_repeated_w    diff_pair [concat $pair {w 3.0}]                 w       {given twice}
    bad pair_repeated_same diff_pair [concat $pair {pattern ABBA}]          pattern {given twice}
    bad ring_repeated_net  guard_ring [concat $ring {net VDD}]              net     {given twice}

    # empty dict gives the defaults
    good pair_empty        diff_pair {}
    good ring_empty        guard_ring {}
    good cap_empty         moscap_array {}

    # cell files
    bad_file file_repeated_w        w           {given twice}
    bad_file file_width_nan         width       {not a finite size}
    bad_file file_missing           (file)      {cannot be read}
    bad_file file_three_words       (file)      {exactly two words}
    bad_file file_unknown_primitive (primitive) {not one of: device_row, diff_pair, guard_ring}
    good_file file_good

    # one session, a cell generated twice and a name open from another folder
    regenerated session_twice {units 2} {units 4}
    set elsewhere [file join $out session_elsewhere]
    tomecells::diff_pair session_clash {} $elsewhere
    bad session_clash      diff_pair {}                                      (cell)  {open in this session} session_clash

    # resistor_ladder
    set lad {device rppd w 1.0 l 10.0 units 4 taps {1 2 3} dummies 1 ring 0.5}
    bad lad_unknown_key    resistor_ladder [dict merge $lad {tap 1}]         tap     {unknown key}
    bad lad_nokit          resistor_ladder [dict merge $lad {device nokit}]  device  {not one of: rppd}
    bad lad_nmos           resistor_ladder [dict merge $lad {device sg13_lv_nmos}] device {not one of: rppd}
    bad lad_w_off_grid     resistor_ladder [dict merge $lad {w 1.002}]       w       {off the 5 nm grid}
    bad lad_l_off_grid     resistor_ladder [dict merge $lad {l 10.001}]      l       {off the 5 nm grid}
    bad lad_w_under_min    resistor_ladder [dict merge $lad {w 0.45}]        w       {under the minimum of 0.5}
    bad lad_l_under_min    resistor_ladder [dict merge $lad {l 0.45}]        l       {under the minimum of 0.5}
    bad lad_w_nan          resistor_ladder [dict merge $lad {w NaN}]         w       {not a finite size}
    bad lad_l_inf          resistor_ladder [dict merge $lad {l Inf}]         l       {not a finite size}
    bad lad_w_minus_inf    resistor_ladder [dict merge $lad {w -Inf}]        w       {not a finite size}
    bad lad_tap_bottom     resistor_ladder [dict merge $lad {taps {0 1}}]    taps    {tap 0 is outside the inner nodes 1 to 3}
    bad lad_tap_top        resistor_ladder [dict merge $lad {taps {1 4}}]    taps    {tap 4 is outside the inner nodes 1 to 3}
    bad lad_one_unit_tap   resistor_ladder [dict merge $lad {units 1 taps {1}}] taps {one unit has no inner node}
    bad lad_taps_order     resistor_ladder [dict merge $lad {taps {2 1}}]    taps    {increasing order}
    bad lad_taps_repeated  resistor_ladder [dict merge $lad {taps {1 1 2}}]  taps    {tap 1 is repeated}
    bad lad_tap_word       resistor_ladder [dict merge $lad {taps {1 two}}]  taps    {not a whole node index}
    bad lad_tap_octal      resistor_ladder [dict merge $lad {taps {01 2}}]   taps    {not a whole node index}
    bad lad_taps_garbled   resistor_ladder [dict merge $lad [list taps "1 \{2"]] taps {not a Tcl list}
    bad lad_units_zero     resistor_ladder [dict merge $lad {units 0 taps {}}] units {whole count of at least 1}
    bad lad_no_dummies     resistor_ladder [dict merge $lad {dummies 0}]     dummies {whole count of at least 1}
    bad lad_ring_thin      resistor_ladder [dict merge $lad {ring 0.25}]     ring    {under the minimum of 0.3}
    bad lad_repeated_w     resistor_ladder [concat $lad {w 2.0}]             w       {given twice}
    bad lad_repeated_taps  resistor_ladder [concat $lad {taps {1}}]          taps    {given twice}
    bad lad_garbled        resistor_ladder {device rppd w}                   (dict)  {not a Tcl dict}
    bad lad_w_over         resistor_ladder [dict merge $lad {w 100.005}]     w       {over the maximum of 100}
    good lad_w_at_max      resistor_ladder [dict merge $lad {w 100 l 5}]
    bad lad_l_over         resistor_ladder [dict merge $lad {l 50.005}]      l       {over the maximum of 50}
    good lad_l_at_max      resistor_ladder [dict merge $lad {l 50}]
    bad lad_units_over     resistor_ladder [dict merge $lad {units 257 taps {}}] units {over the maximum of 256}
    good lad_units_at_max  resistor_ladder [dict merge $lad {units 256 l 7.8 taps {1 128 255}}]
    bad lad_area_over      resistor_ladder [dict merge $lad {units 200 l 10.005 taps {}}] units {2001.000 um2 of resistor body, over the maximum of 2000}
    good lad_area_at_max   resistor_ladder [dict merge $lad {units 200 l 10 taps {}}]
    bad lad_row_over       resistor_ladder [dict merge $lad {w 49.525 l 0.5 units 18 dummies 1 taps {}}] units {row of bars is 1000.10 um long, over the maximum of 1000}
    good lad_row_at_max    resistor_ladder [dict merge $lad {w 49.52 l 0.5 units 18 dummies 1 taps {}}]
    bad lad_dummies_over   resistor_ladder [dict merge $lad {dummies 9}]     dummies {over the maximum of 8}
    good lad_dummies_at_max resistor_ladder [dict merge $lad {dummies 8}]
    bad lad_ring_over      resistor_ladder [dict merge $lad {ring 10.005}]   ring    {over the maximum of 10}
    good lad_ring_at_max   resistor_ladder [dict merge $lad {ring 10}]
    good lad_good          resistor_ladder $lad
    good lad_empty         resistor_ladder {}
    good lad_no_taps       resistor_ladder [dict merge $lad {taps {}}]
    good lad_one_unit      resistor_ladder [dict merge $lad {units 1 taps {}}]
    good lad_min_odd_grid  resistor_ladder [dict merge $lad {w 0.505 l 0.5 units 3 taps {2}}]
} msg]} {
    puts "FAIL (crash): $msg"
    incr failed
}

puts "$passed passed, $failed failed"
if {$failed} { exit 1 }
quit -noprompt
