# Cell build script
# An uncaught error in a Magic batch script still exits 0, so every error is caught here.
set rc [catch {
    set top [file normalize [file dirname [file dirname [info script]]]]
    lappend auto_path [file join $top tomecells]
    package require tomecells

    # dict file to .mag
    set cell $env(CELL)
    set dictfile [file join $top cells $cell.dict]
    set magdir [file join $top build mag]
    set gdsdir [file join $top build gds]
    file mkdir $gdsdir
    set mag [tomecells::cell_from_file $dictfile $magdir]

    # .mag to GDS
    load [file rootname $mag] -silent
    gds write [file join $gdsdir $cell.gds]
    puts "built $cell"
} msg]
if {$rc} { puts stderr "build_cell: $msg"; exit 1 }
quit -noprompt
