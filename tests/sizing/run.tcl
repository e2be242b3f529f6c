# Sizing script tests
set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set script [file join $top sizing size.tcl]
set fixtures [file join $top tests cases sizing runs]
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

# Check that a spoiled folder runs through and prints every pattern on one line
proc prints {name file edit patterns} {
    lassign [run_script [spoiled $name $file $edit]] code stdout stderr
    set problems {}
    if {$code != 0} { lappend problems "exit $code: [string trim $stderr]" }
    foreach pattern $patterns {
        if {![regexp -line $pattern $stdout]} { lappend problems "no line matching '$pattern'" }
    }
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

# X over the input, worst X and least gain with the larger C at either end
# C = 500, 450, 400 fF with Cpx = 30 fF and Cpx4 = 10 fF give X = 0.1065 at C1 = 500, C2 = 400,
# X = 1.0667 * 1.0222 - 0.9778 = 0.112593 at 450 fF, and X = 1.075 * 1.02 - 0.975 = 0.1215 at
# C1 = 400, C2 = 500, so the least gain at A_buff 1 is 2.1215/1.1215 = 1.891663.
foreach {order c_lo c_hi worst_row} {rising 500.0 400.0 2 falling 400.0 500.0 0} {
    set sweep [size::x_over_input $c_lo 450.0 $c_hi 30.0 10.0 1.0]
    set problems [near "worst X" [dict get $sweep worst_x] 0.1215 1e-6]
    lappend problems {*}[near "least gain" [dict get $sweep least_gain] 1.891663 1e-6]
    lappend problems {*}[near "spread" [dict get $sweep spread] 0.015 1e-6]
    lappend problems {*}[near "mid X" [lindex [dict get $sweep rows] 1 3] 0.112593 1e-5]
    lappend problems {*}[near "X of the worst row" [lindex [dict get $sweep rows] $worst_row 3] 0.1215 1e-6]
    report x_worst_$order $problems
}

# A0 that the residue gain row needs
# X = 0.10: A_needed = 1.80 * 1.10/2.10 = 0.942857, A0 = 0.942857/0.057143 = 16.5 = 24.35 dB
set needed [size::a0_needed 1.80 0.10]
set problems [near "A_needed" [dict get $needed a_needed] 0.942857 1e-6]
lappend problems {*}[near "A0" [dict get $needed a0] 16.5 1e-6]
lappend problems {*}[near "A0 in dB" [expr {20.0 * log10([dict get $needed a0])}] 24.35 1e-3]
report a0_needed_x_0_10 $problems

# From X = 0.25 no A0 is enough, since A_needed = 1.80 * 1.25/2.25 = 1
set problems {}
if {[dict get [size::a0_needed 1.80 0.24] a0] eq ""} { lappend problems "no A0 at X = 0.24" }
if {[dict get [size::a0_needed 1.80 0.26] a0] ne ""} { lappend problems "an A0 at X = 0.26" }
report a0_needed_unreachable $problems

# two-stage settling by hand
# 0.4 V x 600 fF / 150 uA = 1.6 ns; gm1 = 14 x 75 uA = 1.05 mS, tau = 600 fF / 1.05 mS = 0.571429 ns;
# t_lin = 0.571429 x ln(0.4/0.001) = 3.42369 ns, total 1 + 1.6 + 3.42369 = 6.02369 ns;
# error = 0.4 V x exp(-6.4/0.571429) = 0.4 x exp(-11.2) = 0.4 x 1.36742e-5 = 5.46968 uV
set slew [size::slew_time 0.4 600.0 150.0]
set tau [size::miller_tau 600.0 150.0 14.0]
set budget [size::settling_budget 1.0 $slew $tau 0.4 0.001 9.0]
set problems [near "t_slew" $slew 1.6 1e-9]
lappend problems {*}[near "tau" $tau 0.571429 1e-6]
lappend problems {*}[near "t_lin" [dict get $budget linear] 3.42369 1e-5]
lappend problems {*}[near "total" [dict get $budget total] 6.02369 1e-5]
lappend problems {*}[near "error" [dict get $budget error_v] 5.46968e-6 1e-5]
report settling_by_hand $problems

# total just inside and just past Phi2: tau 1 ns and ln(step/error) = 6 give t_lin = 6 ns
foreach {case slew fits} {inside 1.99 1 past 2.01 0} {
    set budget [size::settling_budget 1.0 $slew 1.0 0.4 [expr {0.4 * exp(-6.0)}] 9.0]
    set problems {}
    if {[dict get $budget fits] != $fits} {
        lappend problems [format "total %.4f ns read as fits = %s" [dict get $budget total] [dict get $budget fits]]
    }
    report settling_total_$case $problems
}

# slew past the end of Phi2 leaves the whole step
report settling_no_time_left [near "error" \
    [dict get [size::settling_budget 1.0 8.5 0.5 0.4 0.001 9.0] error_v] 0.4 1e-9]

# capacitor cell named by the plan
set plan_source [file join $top sizing plan.tcl]
set handle [open $plan_source r]
set plan_text [read $handle]
close $handle
foreach {cell accepted} {moscap_p_12 1 moscap_p_dense 1 moscap_p_9 0} {
    set path [file join $out plan_$cell.tcl]
    set handle [open $path w]
    puts $handle [regsub -line {^dict set plan cap_cell .*$} $plan_text "dict set plan cap_cell $cell"]
    close $handle
    set rc [catch {size::load_plan $path} message options]
    set problems {}
    if {$accepted && $rc} { lappend problems "refused: $message" }
    if {!$accepted} {
        if {!$rc} {
            lappend problems "accepted"
        } elseif {[dict get $options -errorcode] ne {SIZE INPUT}} {
            lappend problems "stopped without an input error: $message"
        } elseif {[string first cap_cell $message] < 0 || [string first $cell $message] < 0} {
            lappend problems "message does not name cap_cell and $cell: $message"
        }
    }
    report cap_cell_$cell $problems
}
size::load_plan $plan_source

# full script on the fixtures
lassign [run_script $fixtures] code stdout stderr
set problems {}
if {$code != 0} { lappend problems "exit $code: [string trim $stderr]" }
# By hand for a 48 um2 tap at 0.18 V: sigma VT = 3.9/sqrt(48) = 0.563 mV, which gm/I = 11.1 /V
# makes 0.625 %, with sigma beta = 0.5/sqrt(48) = 0.072 % that is 0.630 %, and against the mean
# of four taps 3 x 0.630 x sqrt(3/4) = 1.64 %.
foreach item {
    "capacitor cell moscap_p_dense"
    "1. Sampling capacitor against kT/C (eq. 6.4"
    "2. First-stage DNL against buffer gain (eq. 6.13"
    "Closed loop: A0 from a0_db"
    "Open loop: A0 from a0_open_db"
    "3. Settling of one buffer output"
    "UGB of eq. 6.10"
    "Hand figures are CL"
    "4. Parasitic factor X and residue gain (eq. 4.14)"
    "5. Buffer window, supply and mismatch"
    "Supply of the 2 buffers against 0.9 mA"
    "Comparator pair"
    "Tap of 48 um2"
    "one tap against the mean of 4: 3 sigma = 1.64 %"
} {
    if {[string first $item $stdout] < 0} { lappend problems "no '$item'" }
}
foreach {what pattern} {
    "row A0 = 32 with 8 LSB" {^\s+32\s+1\.9375\s+8\.000\s+8\.000$}
    "hand slew of 1.60 ns" {^  slew     1\.60 ns by hand .*\(t_slew_ns = 2\.21,}
    "hand tau of 0.640 ns" {^  tau      0\.640 ns by hand .*\(tau_ns = 0\.86\)}
    "worst X of both cells" {^  worst X 0\.1276 with moscap_p_dense, against 0\.1340 with moscap_p_12$}
} {
    if {![regexp -line $pattern $stdout]} { lappend problems "no $what" }
}
set runs [regexp -all -line {^    run: test fixture} $stdout]
if {$runs != 30} { lappend problems "$runs run lines, 30 expected" }
report script_on_fixtures $problems

# limits, a case on each side
prints turn_on_at_budget buffer_step.tt.txt {t_on_ns=0.068 t_on_ns=1.00} \
    {{^  turn-on  t_on_ns = 1 against 1\.00 ns, meets$}}
prints turn_on_past_budget buffer_step.tt.txt {t_on_ns=0.068 t_on_ns=1.01} \
    {{^  turn-on  t_on_ns = 1\.01 against 1\.00 ns, MISSES$}}
prints buffers_at_limit buffer_step.tt.txt {idd_ua=276.3 idd_ua=450} \
    {{^tt\s+\S+\s+\S+\s+\S+\s+450\.0\s+900\.0\s+meets\s+57\.0\s+987\.0\s+meets$}}
prints buffers_past_limit buffer_step.tt.txt {idd_ua=276.3 idd_ua=450.1} \
    {{^tt\s+\S+\s+\S+\s+\S+\s+450\.1\s+900\.2\s+MISSES\s+57\.0\s+987\.2\s+meets$}}
prints stage_at_limit buffer_step.ss_hot.txt {idd_ua=295.74 idd_ua=548.5} \
    {{^ss_hot\s+\S+\s+\S+\s+\S+\s+548\.5\s+1097\.0\s+MISSES\s+73\.0\s+1200\.0\s+meets$}}
prints stage_past_limit buffer_step.ss_hot.txt {idd_ua=295.74 idd_ua=548.55} \
    {{^ss_hot\s+\S+\s+\S+\s+\S+\s+548\.5\s+1097\.1\s+MISSES\s+73\.0\s+1200\.1\s+MISSES$}}

# the bias cell's own supply, measured, in the stage's sum
prints bias_past_limit buffer_step.ss_hot.txt {idd_ua=295.74 idd_ua=548.5 bias_ua=73.0 bias_ua=73.1} \
    {{^ss_hot\s+\S+\s+\S+\s+\S+\s+548\.5\s+1097\.0\s+MISSES\s+73\.1\s+1200\.1\s+MISSES$}}

# tail from the bias cell's tap at each corner
# By hand at ss_hot: 6 x 32 uA = 192 uA, slew 0.4 V x 600 fF / 192 uA = 1.25 ns, and
# tau = 600 fF / (12.5 /V x 96 uA) = 0.500 ns. At ff_cold 6 x 20.8 = 124.8 uA gives 1.92 ns.
prints tail_from_tap buffer_step.ss_hot.txt {} {
    {^  tail     192\.0 uA, x6 the bias cell's tap +\(tap_ua = 32, plan 150 uA\)$}
    {^  slew     1\.25 ns by hand .*\(t_slew_ns = 2\.5088,}
    {^  tau      0\.500 ns by hand .*\(tau_ns = 1\.1\)}
    {^  tail     124\.8 uA, x6 the bias cell's tap +\(tap_ua = 20\.8, plan 150 uA\)$}
    {^  slew     1\.92 ns by hand .*\(t_slew_ns = 1\.98,}
}
prints tail_from_changed_tap buffer_step.tt.txt {tap_ua=25.0 tap_ua=30.0} {
    {^  tail     180\.0 uA, x6 the bias cell's tap +\(tap_ua = 30, plan 150 uA\)$}
    {^  slew     1\.33 ns by hand .*\(t_slew_ns = 2\.21,}
    {^  tau      0\.533 ns by hand .*\(tau_ns = 0\.86\)}
}
prints window_with_tap buffer_window.ss_hot.txt {} \
    {{^ss_hot\s+0\.070\s+0\.510\s+0\.18\s+meets\s+1\.08\s+32\.00$}}
prints window_low_at_edge buffer_window.tt.txt {lo_v=0.05 lo_v=0.10} \
    {{^tt\s+0\.100\s+0\.530\s+0\.12\s+meets\s}}
prints window_low_past_edge buffer_window.tt.txt {lo_v=0.05 lo_v=0.1001} \
    {{^tt\s+0\.100\s+0\.530\s+0\.12\s+MISSES\s}}
prints window_high_at_edge buffer_window.ff_cold.txt {hi_v=0.55 hi_v=0.50} \
    {{^ff_cold\s+0\.030\s+0\.500\s+0\.09\s+meets\s}}
prints window_high_past_edge buffer_window.ff_cold.txt {hi_v=0.55 hi_v=0.4999} \
    {{^ff_cold\s+0\.030\s+0\.500\s+0\.09\s+MISSES\s}}
prints bend_at_limit buffer_window.ss_hot.txt {bend_mv=0.18145 bend_mv=2.0} \
    {{^ss_hot\s+0\.070\s+0\.510\s+2\.00\s+meets\s}}
prints bend_past_limit buffer_window.ss_hot.txt {bend_mv=0.18145 bend_mv=2.01} \
    {{^ss_hot\s+0\.070\s+0\.510\s+2\.01\s+MISSES\s}}

# largest and least C with the larger C at either end of the input
# By hand, the gates are 2 comparators x 8.0 x 0.5 um x 12.7 fF/um2 = 101.6 fF.
prints caps_swapped moscap_cv.tt.txt \
    {cd_lo_ff=1141.8 cd_lo_ff=838.3 cd_hi_ff=838.3 cd_hi_ff=1141.8} {
        {^tt\s+838\.3\s+1090\.5\s+1141\.8\s+41\.16\s+2\.57$}
        {^  CL = 2 x 1141\.8 \+ 0\.0 well \+ 101\.6 gates \+ 30\.0 wiring = 2415\.2 fF}
        {^  worst X 0\.1276 with moscap_p_dense, against 0\.1340 with moscap_p_12$}
        {^   -0\.20    838\.3   1141\.8 .* 0\.1276 }
    }

# refused inputs
refused missing_file moscap_cv.ss_hot.txt delete {"no run record"} cd_mid_ff
refused missing_step_file buffer_step.tt.txt delete {"no run record"} settle_pct
refused missing_run_line buffer_window.tt.txt \
    [list "# run: test fixture written by hand for tests/sizing (stands for signoff sim signoff/tomecells.toml buffer_window --corner tt)\n" ""] \
    {"# run:"} gain
refused missing_figure_line moscap_cv.ff_cold.txt \
    {"moscap_cv ff_cold: " "moscap_cv ff_cold " } {"moscap_cv ff_cold:"} cd_mid_ff
refused garbled_value moscap_cv.tt.txt {c12_mid_ff=1101.0 c12_mid_ff=abc} {c12_mid_ff abc} c12_mid_ff
refused empty_value moscap_cv.tt.txt {cd_mid_ff=1090.5 cd_mid_ff=} {cd_mid_ff} cd_mid_ff
refused missing_figure buffer_window.ff_cold.txt {", cin_ff=18.2" ""} {cin_ff missing} cin_ff
refused missing_tau buffer_window.ss_hot.txt {", tau_ns=1.1" ""} {tau_ns missing} tau_ns
refused missing_tap buffer_step.tt.txt {"tap_ua=25.0, " ""} {tap_ua missing} tap_ua
refused zero_tap buffer_step.ff_cold.txt {tap_ua=20.8 tap_ua=0} {tap_ua "above zero"} tap_ua
refused missing_window_tap buffer_window.tt.txt {"tap_ua=25.0, " ""} {tap_ua missing} tap_ua
refused missing_bias buffer_step.ss_hot.txt {"bias_ua=73.0, " ""} {bias_ua missing} bias_ua
refused garbled_bias buffer_step.tt.txt {bias_ua=57.0 bias_ua=57.0uA} {bias_ua 57.0uA} bias_ua
refused missing_open_loop_figure buffer_open_loop.tt.txt {"a0_open_db=41.3, " ""} \
    {a0_open_db missing} a0_open_db
refused missing_other_cell moscap_cv.ff_cold.txt {", well12_ff=37.6" ""} {well12_ff missing} well12_ff
refused zero_tau buffer_window.tt.txt {tau_ns=0.86 tau_ns=0} {tau_ns "above zero"} tau_ns
refused negative_cap moscap_cv.ss_hot.txt {cd_hi_ff=809.8 cd_hi_ff=-809.8} {cd_hi_ff "above zero"} cd_hi_ff
refused nan_value moscap_cv.tt.txt {cd_mid_ff=1090.5 cd_mid_ff=nan} {cd_mid_ff nan} cd_mid_ff
refused inf_value buffer_window.ss_hot.txt {gain=0.99154 gain=inf} {gain inf} gain
refused overflow_value buffer_window.ss_hot.txt {a0_db=40.289 a0_db=1e999} {a0_db 1e999} a0_db
refused garbled_step_value buffer_step.ff_cold.txt {idd_ua=309.5 idd_ua=309.5uA} {idd_ua 309.5uA} idd_ua
refused repeated_name moscap_cv.tt.txt {"dioded_ff=34.1" "dioded_ff=34.1, welld_ff=34.1"} \
    {welld_ff "more than once"} welld_ff

# tap Monte Carlo record of make bias-mc
proc tap_record {name text} {
    global out
    set path [file join $out $name.mc.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set mc_line "bias tt mismatch: tap1_dev_pct=-1.4..1.2(sigma 0.5), tap2_dev_pct=-1.1..1.2(sigma 0.4),\
    tap3_dev_pct=-1.4..1.0(sigma 0.45), tap4_dev_pct=-1.2..1.2(sigma 0.45), tap_dev_pct=-1.4..1.2(sigma 0.8)"
set mc_good "# run: test fixture written by hand for tests/sizing\n# cpu: 1 s\n$mc_line\n"

# sigma a tap from the mean of the four taps' sigmas, 0.45 %, over sqrt(3/4)
set problems {}
if {[catch {size::print_tap_monte_carlo 0.6 0.9 [tap_record tap_good $mc_good]} ratios]} {
    lappend problems "refused: $ratios"
} else {
    lappend problems {*}[near "estimate over Monte Carlo, a tap" [lindex $ratios 0] [expr {0.6 / (0.45 / sqrt(0.75))}] 1e-6]
    lappend problems {*}[near "estimate over Monte Carlo, the row" [lindex $ratios 1] [expr {0.9 / 0.8}] 1e-6]
}
report tap_monte_carlo $problems

# a record without the row's sigma or without one tap's, and no record at all
foreach {name text} [list tap_no_row_sigma [string map {"(sigma 0.8)" ""} $mc_good] \
                         tap_no_tap3_sigma [string map {"tap3_dev_pct=-1.4..1.0(sigma 0.45)" "tap3_dev_pct=-1.4"} $mc_good] \
                         tap_garbled_sigma [string map {"(sigma 0.8)" "(sigma x)"} $mc_good] \
                         tap_no_run_line [string map {"# run:" "#"} $mc_good]] {
    set rc [catch {size::print_tap_monte_carlo 0.6 0.9 [tap_record $name $text]} message options]
    report $name [expr {$rc && [lindex [dict get $options -errorcode] 0] eq "SIZE" ? {} : [list "not refused: $message"]}]
}
set missing [file join $out no_such.mc.txt]
set rc [catch {size::print_tap_monte_carlo 0.6 0.9 $missing} ratios]
report tap_no_record [expr {!$rc && $ratios eq {} ? {} : [list "gave $ratios"]}]

if {$listed} { puts "$listed listed misses" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
