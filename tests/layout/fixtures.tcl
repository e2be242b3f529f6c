# Layout check fixtures drawn by Magic
# An uncaught error in a Magic batch script still exits 0, so every error is caught here.
set rc [catch {
    set top [file normalize [file join [file dirname [info script]] .. ..]]
    lappend auto_path [file join $top tomecells]
    package require tomecells
    set here [file join $top tests cases layout cells]
    set out [file join $top build tests layout]
    file mkdir [file join $out mag]

    # Draw patterns the dict check refuses. This replaces the library's pattern reader in this
    # Magic process only, so that off-centre pairs can be drawn for the checks to catch.
    proc tomecells::pair_rows {prim pattern units} {
        set motif [split $pattern /]
        set per 0
        foreach r $motif { incr per [regexp -all A $r] }
        set rows {}
        foreach r $motif {
            set row {}
            for {set i 0} {$i < $units / $per} {incr i} { lappend row {*}[split $r ""] }
            lappend rows $row
        }
        return $rows
    }

    # Draw mirror patterns whose counts or centroids disagree with the ratio
    proc tomecells::mirror_rows {ratio pattern} {
        return [list [split $pattern /] {}]
    }

    # Write each fixture
    foreach dictfile [lsort [glob -directory $here *.dict]] {
        set cell [file rootname [file tail $dictfile]]
        tomecells::gds_from_file $dictfile [file join $out mag] [file join $out $cell.gds]
        puts "fixture $cell"
    }
} msg]
if {$rc} { puts stderr "fixtures: $msg"; exit 1 }
quit -noprompt
