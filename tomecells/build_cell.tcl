# Cell build script
# An uncaught error in a Magic batch script still exits 0, so every error is caught here.
set rc [catch {
    set top [file normalize [file dirname [file dirname [info script]]]]
    lappend auto_path [file join $top tomecells]
    package require tomecells

    # dict file to .mag and GDS
    set cell $env(CELL)
    set gdsdir [file join $top build gds]
    file mkdir $gdsdir
    tomecells::gds_from_file [file join $top cells $cell.dict] [file join $top build mag] \
        [file join $gdsdir $cell.gds]
    puts "built $cell"
} msg]
if {$rc} { puts stderr "build_cell: $msg"; exit 1 }
quit -noprompt
