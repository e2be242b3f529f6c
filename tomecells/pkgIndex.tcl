# tomecells package index
package ifneeded tomecells 0.1 [list apply {{dir} {
    source [file join $dir common.tcl]
    source [file join $dir guard_ring.tcl]
    source [file join $dir diff_pair.tcl]
    source [file join $dir moscap_array.tcl]
    source [file join $dir mirror_array.tcl]
    source [file join $dir resistor_ladder.tcl]
    source [file join $dir device_row.tcl]
    package provide tomecells 0.1
}} $dir]
