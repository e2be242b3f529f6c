# Build one cell in Magic: read cells/NAME.dict, write build/mag/NAME.mag, then build/gds/NAME.gds.
# Run: CELL=NAME magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tomecells/build_cell.tcl
# A dict file holds two words: the primitive's name and its dict.
set rc [catch {
    set top [file normalize [file dirname [file dirname [info script]]]]
    lappend auto_path [file join $top tomecells]
    package require tomecells
    set cell $env(CELL)
    set dictfile [file join $top cells $cell.dict]
    set fh [open $dictfile]
    set spec [read $fh]
    close $fh
    # drop comment lines
    set spec [join [lsearch -all -inline -not -regexp [split $spec \n] {^\s*#}] \n]
    if {[llength $spec] != 2} { error "$dictfile: want a primitive name and a dict, got [llength $spec] words" }
    lassign $spec prim params
    set magdir [file join $top build mag]
    set gdsdir [file join $top build gds]
    file mkdir $gdsdir
    set mag [tomecells::$prim $cell $params $magdir]
    load [file rootname $mag] -silent
    gds write [file join $gdsdir $cell.gds]
    puts "built $cell ($prim)"
} msg]
if {$rc} { puts stderr "build_cell: $msg"; exit 1 }
quit -noprompt
