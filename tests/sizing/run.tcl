# Sizing script tests
set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set script [file join $top sizing size.tcl]
set fixtures [file join $here runs]
set out [file join $top build tests sizing]

source $script
source [file join $top sizing pipeline.tcl]

file delete -force $out
file mkdir $out

# read the listed misses
set misses {}
if {[file exists [file join $here known_misses]]} {
    set handle [open [file join $here known_misses] r]
    foreach line [split [read $handle] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} { lappend misses $name }
    }
    close $handle
}

set passed 0
set failed 0
set listed 0

proc report {name problems} {
    global passed failed listed misses
    if {[llength $problems] == 0} {
        incr passed
        puts "ok   $name"
    } elseif {$name in $misses} {
        incr listed
        puts "miss $name (listed): [join $problems {; }]"
    } else {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    }
    flush stdout
}

# Compare a value with a hand figure within a relative tolerance
proc near {what value hand tolerance} {
    if {abs($value - $hand) <= $tolerance * abs($hand)} { return {} }
    return [list [format "%s = %.6g, hand figure %.6g (within %g %%)" $what $value $hand \
                      [expr {100.0 * $tolerance}]]]
}

# Run the script on a folder; give exit code, stdout and stderr
proc run_script {folder} {
    global script out
    set errors [file join $out stderr.txt]
    set rc [catch {exec [info nameofexecutable] $script $folder 2> $errors} stdout options]
    set code 0
    if {$rc} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            set stdout ""
        }
    }
    set handle [open $errors r]
    set stderr [read $handle]
    close $handle
    return [list $code $stdout $stderr]
}

# Copy the fixtures to a case folder and edit one file with a string map
proc spoiled {name file edit} {
    global fixtures out
    set folder [file join $out $name]
    file mkdir $folder
    foreach path [glob -directory $fixtures *.txt] { file copy $path $folder }
    set path [file join $folder $file]
    if {$edit eq "delete"} {
        file delete $path
    } else {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set handle [open $path w]
        puts -nonewline $handle [string map $edit $text]
        close $handle
    }
    return $folder
}

# Check that a spoiled folder stops the script and no value is printed for the figure
proc refused {name file edit words figure} {
    lassign [run_script [spoiled $name $file $edit]] code stdout stderr
    set problems {}
    if {$code == 0} { lappend problems "exit 0" }
    foreach word [concat $file $words] {
        if {[string first $word $stderr] < 0} { lappend problems "message does not name '$word'" }
    }
    set printed [string cat $stdout \n $stderr]
    set zero {[-+]?(0+\.?0*|\.0+)([eE][-+]?[0-9]+)?}
    if {[regexp -line "$figure\\s*=\\s*(${zero}(\\s|,|\$)|,|\$)" $printed line]} {
        lappend problems "printed a zero or blank for $figure: '[string trim $line]'"
    }
    if {[string first "1. Sampling" $stdout] >= 0} { lappend problems "printed the tables" }
    report $name $problems
}

# eq. 6.4
set bound [expr {[size::ktc_capacitor 300.15 10 0.8] * 1e15}]
report ktc_10_bits [near "C at n = 10" $bound 325.6 0.005]
set bound [expr {[size::ktc_capacitor 300.15 8 0.8] * 1e15}]
report ktc_8_bits [near "C at n = 8" $bound 20.3 0.005]

# eq. 6.13
report dnl_a0_32 [near "DNL at A0 = 32" [size::dnl_of_a0 32 2 10] 8.0 1e-9]
report dnl_a0_64 [near "DNL at A0 = 64" [size::dnl_of_a0 64 2 10] 4.0 1e-9]

# behavioural pipeline against eq. 6.13
foreach a0 {32 64} {
    set problems {}
    set formula [size::dnl_of_a0 $a0 2 10]
    foreach gap [pipeline::threshold_gaps $a0] side {low high} {
        lappend problems {*}[near "pipeline gap at the $side threshold" $gap $formula 0.10]
    }
    report pipeline_a0_$a0 $problems
}
set problems {}
foreach gap [pipeline::threshold_gaps 1e15] {
    if {abs($gap) > 0.1} { lappend problems "gap $gap LSB with an ideal first stage" }
}
report pipeline_ideal $problems

# X of eq. 4.14 by hand
# C1 = C2 = 500 fF, Cpx = 30 fF, Cpx4 = 10 fF:
# X = (1 + 30/500)(1 + 10/500) - (1 - 10/500) = 1.06 * 1.02 - 0.98 = 0.1012,
# (2 + X)/(1 + X) = 2.1012/1.1012 = 1.908100
set x [size::x_factor 500.0 500.0 30.0 10.0]
set problems [near X $x 0.1012 1e-6]
lappend problems {*}[near "gain factor" [size::stage_gain 1.0 $x] 1.908100 1e-6]
lappend problems {*}[near "gain at A_buff 0.97" [size::stage_gain 0.97 $x] [expr {0.97 * 1.908100}] 1e-6]
report x_budget_equal_caps $problems

# C1 = 500 fF, C2 = 400 fF, same parasitics:
# X = 1.06 * (1 + 10/400) - (1 - 10/500) = 1.06 * 1.025 - 0.98 = 0.1065
report x_budget_unequal_caps [near X [size::x_factor 500.0 400.0 30.0 10.0] 0.1065 1e-6]

# full script on the fixtures
lassign [run_script $fixtures] code stdout stderr
set problems {}
if {$code != 0} { lappend problems "exit $code: [string trim $stderr]" }
# By hand for a 32 um2 tap: sigma VT = 3.9/sqrt(32) = 0.689 mV, which gm/I = 10 /V makes 0.689 %,
# with sigma beta = 0.5/sqrt(32) = 0.088 % that is 0.695 %, and against the mean of four taps
# 3 x 0.695 x sqrt(3/4) = 1.81 %.
foreach item {
    "1. Sampling capacitor against kT/C (eq. 6.4"
    "2. First-stage DNL against buffer gain (eq. 6.13"
    "3. Settling of one buffer output"
    "UGB of eq. 6.10"
    "4. Parasitic factor X and residue gain (eq. 4.14)"
    "5. Buffer window, supply and mismatch"
    "Supply budget against"
    "Comparator pair"
    "Tap of 32 um2"
    "one tap against the mean of 4: 3 sigma = 1.81 %"
} {
    if {[string first $item $stdout] < 0} { lappend problems "no '$item'" }
}
if {[regexp -line {^\s+32\s+1\.9375\s+8\.000\s+8\.000$} $stdout] == 0} {
    lappend problems "no row A0 = 32 with 8 LSB"
}
set runs [regexp -all -line {^    run: test fixture} $stdout]
if {$runs != 21} { lappend problems "$runs run lines, 21 expected" }
report script_on_fixtures $problems

# refused inputs
refused missing_file moscap_cv.ss_hot.txt delete {"no run record"} c12_mid_ff
refused missing_run_line buffer_window.tt.txt \
    [list "# run: test fixture written by hand for tests/sizing (stands for signoff sim signoff/tomecells.toml buffer_window --corner tt)\n" ""] \
    {"# run:"} gain
refused missing_figure_line moscap_cv.ff_cold.txt \
    {"moscap_cv ff_cold: " "moscap_cv ff_cold " } {"moscap_cv ff_cold:"} c12_mid_ff
refused garbled_value moscap_cv.tt.txt {c12_mid_ff=341.0 c12_mid_ff=abc} {c12_mid_ff abc} c12_mid_ff
refused empty_value moscap_cv.tt.txt {c12_mid_ff=341.0 c12_mid_ff=} {c12_mid_ff} c12_mid_ff
refused missing_figure buffer_window.ff_cold.txt {", cin_ff=6.3" ""} {cin_ff missing} cin_ff
refused nan_value moscap_cv.tt.txt {c12_mid_ff=341.0 c12_mid_ff=nan} {c12_mid_ff nan} c12_mid_ff
refused inf_value buffer_window.ss_hot.txt {gain=0.9650 gain=inf} {gain inf} gain
refused overflow_value buffer_window.ss_hot.txt {a0_db=29.2 a0_db=1e999} {a0_db 1e999} a0_db
refused repeated_name moscap_cv.tt.txt {"diode12_ff=15.3" "diode12_ff=15.3, well12_ff=15.8"} \
    {well12_ff "more than once"} well12_ff

if {$listed} { puts "$listed listed misses" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
