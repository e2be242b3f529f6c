#!/usr/bin/env tclsh
# Stage hand sizing
package require Tcl 8.6
package require math::statistics

namespace eval size {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ff_cold ss_hot}
    variable plan {}
    variable runs {}

    # figures read from the study runs: bench, key used here, name in the run record
    variable figures {
        moscap_cv     c_lo       c12_lo_ff
        moscap_cv     c_mid      c12_mid_ff
        moscap_cv     c_hi       c12_hi_ff
        moscap_cv     well       well12_ff
        moscap_cv     diode      diode12_ff
        buffer_window itail      itail_ua
        buffer_window itail_dev  itail_dev_pct
        buffer_window gain       gain
        buffer_window a0_db      a0_db
        buffer_window bend       bend_mv
        buffer_window lo         lo_v
        buffer_window hi         hi_v
        buffer_window cin        cin_ff
        buffer_window settle     settle_pct
        buffer_window slew       t_slew_ns
        buffer_window idd        idd_ua
        buffer_window cl         cl_ff
    }

    # bounds from the specification and the design review
    variable bounds {
        residue_gain     1.80
        x_max            0.16
        x_spread         0.05
        settle_error_pct 0.5
        offset_mv        50
        tap_pct          3
        supply_ma        1.2
        tail_dev_pct     10
        bend_mv          2
    }

    # plan entries that must be numbers
    variable plan_numbers {
        vcm_v vb_v vref_v bits noise_row_bits comparators sample_rate_hz phi2_ns
        x_wells switch_x_ff switch_x4_ff buffers buffer_tail_ua buffer_gm_id buffer_turn_on_ns
        load_caps load_wells load_wiring_ff cox_ff_um2 comparator_w_um comparator_l_um
        comparator_ua avt_mv_um abeta_pct_um tap_gate_um2 tap_overdrive_v taps tap_share
        bias_branches bias_branch_ua ladder_ohm supply_taps
    }

    variable boltzmann 1.380649e-23
}

# Raise an input error, which main reports without a stack trace
proc size::refuse {message} {
    return -code error -errorcode {SIZE INPUT} $message
}

# Equations

# Give the least sampling capacitor of eq. 6.4, in F
proc size::ktc_capacitor {kelvin bits full_scale} {
    variable boltzmann
    return [expr {48.0 * $boltzmann * $kelvin * 2.0 ** (2 * $bits) / $full_scale ** 2}]
}

# Give the DNL of eq. 6.13 for a stage gain, in LSB
proc size::dnl_of_gain {gain comparators bits {ideal 2.0}} {
    return [expr {($ideal - $gain) / $ideal * ($ideal - 1.0) / $comparators
                  * 2.0 ** $bits / $ideal}]
}

# Give the DNL of eq. 6.13 for a buffer open-loop gain, in LSB
proc size::dnl_of_a0 {a0 comparators bits} {
    return [dnl_of_gain [expr {2.0 * (1.0 - 1.0 / $a0)}] $comparators $bits]
}

# Give the parasitic factor X of eq. 4.14
proc size::x_factor {c1 c2 cpx cpx4} {
    return [expr {(1.0 + $cpx / $c1) * (1.0 + $cpx4 / $c2) - (1.0 - $cpx4 / $c1)}]
}

# Give the residue gain A_buff (2 + X)/(1 + X)
proc size::stage_gain {buffer_gain x} {
    return [expr {$buffer_gain * (2.0 + $x) / (1.0 + $x)}]
}

# Estimate one buffer output's settling in Phi2, times in ns
# The step slews at I_tail/CL, then settles with tau = CL/gm, gm from gm/Id at half the tail.
proc size::settling {load_ff tail_ua step_v gm_id turn_on_ns phi2_ns error_pct} {
    set load [expr {$load_ff * 1e-15}]
    set tail [expr {$tail_ua * 1e-6}]
    set gm [expr {$gm_id * $tail / 2.0}]
    set tau [expr {$load / $gm * 1e9}]
    set periods [expr {log(100.0 / $error_pct)}]
    set slew [expr {$step_v * $load / $tail * 1e9}]
    set linear [expr {$tau * $periods}]
    set total [expr {$turn_on_ns + $slew + $linear}]
    set left [expr {$phi2_ns - $turn_on_ns - $slew}]
    set error [expr {$left > 0 ? 100.0 * exp(-$left / $tau) : 100.0}]
    set needed [expr {$load * ($step_v + 2.0 * $periods / $gm_id)
                      / (($phi2_ns - $turn_on_ns) * 1e-9) * 1e6}]
    return [dict create gm_ms [expr {$gm * 1e3}] tau $tau slew $slew linear $linear \
                total $total error_pct $error needed_ua $needed]
}

# Give one device's sigma of VT in mV (Pelgrom)
proc size::sigma_vt {avt_mv_um area_um2} {
    return [expr {$avt_mv_um / sqrt($area_um2)}]
}

# Give the sigma of a current mirror unit's current in %, at a gm/I in 1/V
proc size::sigma_current {avt_mv_um abeta_pct_um area_um2 gm_over_i} {
    set threshold_pct [expr {$gm_over_i * [sigma_vt $avt_mv_um $area_um2] * 0.1}]
    set beta_pct [expr {$abeta_pct_um / sqrt($area_um2)}]
    return [expr {hypot($threshold_pct, $beta_pct)}]
}

# Sample the signed deviation of the tap farthest from the mean of all taps, as its sigma
# The row's figure is the worst of several correlated deviations and has no closed form,
# so it is drawn with a fixed seed to give the same figure every run.
proc size::farthest_tap_sigma {sigma_pct taps {draws 20000}} {
    expr {srand(20)}
    set worst_values {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set currents [math::statistics::random-normal 0.0 $sigma_pct $taps]
        set mean [math::statistics::mean $currents]
        set worst 0.0
        foreach current $currents {
            set deviation [expr {$current - $mean}]
            if {abs($deviation) > abs($worst)} { set worst $deviation }
        }
        lappend worst_values $worst
    }
    return [math::statistics::stdev $worst_values]
}

# Inputs

# Read the plan and check its entries
proc size::load_plan {path} {
    variable plan
    variable plan_numbers
    variable corners
    if {![file readable $path]} { refuse "$path: plan not found" }

    set plan [apply {{path} { set plan {}; source $path; return $plan }} $path]

    foreach key $plan_numbers {
        if {![dict exists $plan $key]} { refuse "$path: plan has no entry $key" }
        if {![string is double -strict [dict get $plan $key]]} {
            refuse "$path: plan entry $key = '[dict get $plan $key]' is not a number"
        }
    }
    foreach key {vdd_v temp_c} {
        foreach corner $corners {
            if {![dict exists $plan $key $corner]} {
                refuse "$path: plan has no entry $key $corner"
            }
            if {![string is double -strict [dict get $plan $key $corner]]} {
                refuse "$path: plan entry $key $corner is not a number"
            }
        }
    }
    if {![dict exists $plan cap_cell]} { refuse "$path: plan has no entry cap_cell" }
}

# Convert one printed value, refusing anything but a plain finite decimal
proc size::plain_number {path name text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text] || [regexp {^[-+]?0[0-9]} $text]} {
        refuse "$path: $name = '$text' is not a finite number"
    }
    scan $text %f value
    if {!(abs($value) <= 1.7976931348623157e308)} {
        refuse "$path: $name = '$text' is not a finite number"
    }
    return $value
}

# Read one run record: its run line and the figures of its BENCH CORNER: line
proc size::read_record {path bench corner} {
    if {![file exists $path]} { refuse "$path: no run record of $bench at $corner" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    if {![regexp {^#\s*run:\s*(\S.*?)\s*$} [lindex $lines 0] -> run]} {
        refuse "$path: the first line must be '# run: <what made it>'"
    }

    set prefix "$bench $corner:"
    set found [lsearch -all -inline -glob $lines "$prefix*"]
    if {[llength $found] == 0} { refuse "$path: no line starts with '$prefix'" }
    if {[llength $found] > 1} { refuse "$path: [llength $found] lines start with '$prefix'" }

    set values {}
    set body [string range [lindex $found 0] [string length $prefix] end]
    foreach item [split $body ,] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $item -> name text]} {
            refuse "$path: '[string trim $item]' is not name=value"
        }
        if {[dict exists $values $name]} { refuse "$path: $name is given more than once" }
        dict set values $name [plain_number $path $name $text]
    }
    return [dict create run $run values $values]
}

# Read every bench at every corner, reporting all problems at once
proc size::load_runs {folder} {
    variable figures
    variable corners
    variable runs {}
    set problems {}

    set needed {}
    foreach {bench key name} $figures { dict lappend needed $bench $name }

    dict for {bench names} $needed {
        foreach corner $corners {
            set path [file join $folder $bench.$corner.txt]
            if {[catch {read_record $path $bench $corner} record]} {
                lappend problems $record
                continue
            }
            foreach name $names {
                if {![dict exists $record values $name]} {
                    lappend problems "$path: figure $name is missing"
                }
            }
            dict set runs $bench $corner $record
        }
    }
    if {[llength $problems]} { refuse [join $problems "\n"] }
}

# Lookups

proc size::planned {key args} {
    variable plan
    return [dict get $plan $key {*}$args]
}

proc size::bound {key} {
    variable bounds
    return [dict get $bounds $key]
}

# Give a measured figure by its key here
proc size::measured {key corner} {
    variable figures
    variable runs
    foreach {bench known name} $figures {
        if {$known eq $key} { return [dict get $runs $bench $corner values $name] }
    }
    error "no figure with key $key"
}

# Give a figure's name in the run record
proc size::name_of {key} {
    variable figures
    foreach {bench known name} $figures {
        if {$known eq $key} { return $name }
    }
    error "no figure with key $key"
}

proc size::run_line {bench corner} {
    variable runs
    puts "    run: [dict get $runs $bench $corner run]"
}

proc size::heading {text} {
    puts ""
    puts $text
    puts [string repeat - [string length $text]]
}

proc size::verdict {ok} {
    return [expr {$ok ? "meets" : "MISSES"}]
}

# Tables

# Print the kT/C bound of eq. 6.4 beside the measured C
proc size::print_ktc {} {
    variable corners
    set full_scale [expr {2.0 * [planned vref_v]}]
    set low [planned noise_row_bits]
    set high [planned bits]
    set swing [expr {[planned vref_v] / 2.0}]
    heading "1. Sampling capacitor against kT/C (eq. 6.4, V_FS = [format %.2f $full_scale] V)"

    puts [format "%-8s %7s %14s %15s" corner "T (C)" "C n=$low (fF)" "C n=$high (fF)"]
    foreach corner $corners {
        set kelvin [expr {[planned temp_c $corner] + 273.15}]
        puts [format "%-8s %7.0f %14.2f %15.1f" $corner [planned temp_c $corner] \
            [expr {[ktc_capacitor $kelvin $low $full_scale] * 1e15}] \
            [expr {[ktc_capacitor $kelvin $high $full_scale] * 1e15}]]
    }

    puts ""
    puts [format "Measured C of %s between its plates at vin = %.2f, %.2f, %.2f V (vb %.2f V)" \
        [planned cap_cell] [expr {[planned vcm_v] - $swing}] [planned vcm_v] \
        [expr {[planned vcm_v] + $swing}] [planned vb_v]]
    puts [format "%-8s %9s %9s %9s %13s %14s" corner [name_of c_lo] [name_of c_mid] \
        [name_of c_hi] "C/bound n=$low" "C/bound n=$high"]
    foreach corner $corners {
        set kelvin [expr {[planned temp_c $corner] + 273.15}]
        set least [expr {min([measured c_lo $corner], [measured c_mid $corner],
                             [measured c_hi $corner]) * 1e-15}]
        puts [format "%-8s %9.1f %9.1f %9.1f %13.2f %14.2f" $corner \
            [measured c_lo $corner] [measured c_mid $corner] [measured c_hi $corner] \
            [expr {$least / [ktc_capacitor $kelvin $low $full_scale]}] \
            [expr {$least / [ktc_capacitor $kelvin $high $full_scale]}]]
        run_line moscap_cv $corner
    }
}

# Print eq. 6.13 over A0 and from the measured buffer gain
proc size::print_dnl {} {
    variable corners
    set bits [planned bits]
    set comparators [planned comparators]
    set scale [expr {2.0 ** ($bits - 1) / $comparators}]
    heading "2. First-stage DNL against buffer gain (eq. 6.13, n = $bits, n_c = $comparators)"

    puts [format "%6s %9s %10s %10s" A0 "G" "DNL (LSB)" "[format %g $scale]/A0"]
    foreach a0 {8 16 32 64 128 256 1000} {
        puts [format "%6d %9.4f %10.3f %10.3f" $a0 [expr {2.0 * (1.0 - 1.0 / $a0)}] \
            [dnl_of_a0 $a0 $comparators $bits] [expr {$scale / $a0}]]
    }

    puts ""
    puts "From the measured buffer (A0 from [name_of a0_db], and from the closed-loop gain g as g/(1 - g))"
    puts [format "%-8s %7s %8s %10s %9s %10s %10s" corner [name_of a0_db] A0 "DNL (LSB)" \
        [name_of gain] "g/(1-g)" "DNL (LSB)"]
    foreach corner $corners {
        set decibels [measured a0_db $corner]
        set a0 [expr {10.0 ** ($decibels / 20.0)}]
        set gain [measured gain $corner]
        if {$gain > 0.0 && $gain < 1.0} {
            set a0_loop [expr {$gain / (1.0 - $gain)}]
            set loop [format "%10.1f %10.3f" $a0_loop [dnl_of_a0 $a0_loop $comparators $bits]]
        } else {
            set loop [format "%21s" "none (g not in 0..1)"]
        }
        puts [format "%-8s %7.2f %8.1f %10.3f %9.4f %s" $corner $decibels $a0 \
            [dnl_of_a0 $a0 $comparators $bits] $gain $loop]
        run_line buffer_window $corner
    }
    puts "The stage's own residue gain comes from the residue testbench (residue.gain), not run yet."
}

# Print the load, slew and linear settling of a buffer output
proc size::print_settling {} {
    variable corners
    set phi2 [planned phi2_ns]
    set error_pct [bound settle_error_pct]
    set periods [expr {log(100.0 / $error_pct)}]
    set tau_max [expr {$phi2 / $periods}]
    set step [planned vref_v]
    set tail [planned buffer_tail_ua]
    set gates_ff [expr {[planned comparators] * [planned comparator_w_um]
                        * [planned comparator_l_um] * [planned cox_ff_um2]}]
    heading "3. Settling of one buffer output in Phi2 ([format %.1f $phi2] ns, error <= $error_pct %)"

    set ugb [expr {[planned bits] * log(2.0) * [planned sample_rate_hz] / acos(-1.0)}]
    puts [format "UGB of eq. 6.10 for reference: %.1f MHz" [expr {$ugb / 1e6}]]
    puts [format "tau without slewing <= %.3f ns, closed-loop bandwidth >= %.1f MHz" \
        $tau_max [expr {1e3 / (2.0 * acos(-1.0) * $tau_max)}]]
    puts [format "Step %.2f V at one output, tail %.1f uA, gm/Id %.1f /V, turn-on %.2f ns" \
        $step $tail [planned buffer_gm_id] [planned buffer_turn_on_ns]]
    puts "Load: next stage's [planned load_caps] capacitors at their largest C, [planned load_wells]\
          wells, [planned comparators] comparator gates, wiring"

    foreach corner $corners {
        set cap [expr {max([measured c_lo $corner], [measured c_mid $corner],
                           [measured c_hi $corner])}]
        set wells_ff [expr {[planned load_wells] * [measured well $corner]}]
        set load [expr {[planned load_caps] * $cap + $wells_ff + $gates_ff + [planned load_wiring_ff]}]
        set estimate [settling $load $tail $step [planned buffer_gm_id] \
            [planned buffer_turn_on_ns] $phi2 $error_pct]

        puts ""
        puts $corner
        puts [format "  CL = %d x %.1f + %.1f well + %.1f gates + %.1f wiring = %.1f fF" \
            [planned load_caps] $cap $wells_ff $gates_ff [planned load_wiring_ff] $load]
        puts [format "  t_slew = %.2f ns                (%s = %g)" \
            [dict get $estimate slew] [name_of slew] [measured slew $corner]]
        puts [format "  gm = %.3f mS, tau = %.3f ns, t_lin = %.2f ns" \
            [dict get $estimate gm_ms] [dict get $estimate tau] [dict get $estimate linear]]
        puts [format "  total = %.2f ns of %.1f ns, %s" [dict get $estimate total] $phi2 \
            [verdict [expr {[dict get $estimate total] <= $phi2}]]]
        puts [format "  error at %.1f ns = %.3f %%       (%s = %g)" $phi2 \
            [dict get $estimate error_pct] [name_of settle] [measured settle $corner]]
        puts [format "  tail needed = %.1f uA            (%s = %g)" \
            [dict get $estimate needed_ua] [name_of itail] [measured itail $corner]]
        # The enable kick drives the tail above its DC value during the step, so the bench's
        # mean supply current less the bias diode's share stands for the slewing current.
        set stepping [expr {[measured idd $corner] - [measured itail $corner] / 4.0}]
        set bench [settling [measured cl $corner] $stepping $step \
            [planned buffer_gm_id] [planned buffer_turn_on_ns] $phi2 $error_pct]
        puts [format "  at the bench's own %s = %g with %.1f uA in the step (%s less a quarter of %s):" \
            [name_of cl] [measured cl $corner] $stepping [name_of idd] [name_of itail]]
        puts [format "    t_slew = %.2f ns (%s = %g), error = %.3f %% (%s = %g)" \
            [dict get $bench slew] [name_of slew] [measured slew $corner] \
            [dict get $bench error_pct] [name_of settle] [measured settle $corner]]
        run_line buffer_window $corner
    }
    puts "The stage with its real load is measured by the settle testbench (settle.error_pct), not run yet."
}

# Print X of eq. 4.14 term by term at the input extremes and mid
proc size::print_x_budget {} {
    variable corners
    set swing [expr {[planned vref_v] / 2.0}]
    heading "4. Parasitic factor X and residue gain (eq. 4.14)"
    puts "Cpx = [planned x_wells] wells on x + switch [planned switch_x_ff] fF,\
          Cpx4 = buffer input ([name_of cin]) + switch [planned switch_x4_ff] fF"
    puts "At a differential input 2d, C1 holds vinp - vb with vinp = vcm + d, and C2 holds\
          vb - vinn with vinn = vcm - d, so C1 = C(vcm + d) and C2 = C(vcm - d)."

    foreach corner $corners {
        set well [measured well $corner]
        set diode [measured diode $corner]
        set cpx [expr {[planned x_wells] * $well + [planned switch_x_ff]}]
        set cpx4 [expr {[measured cin $corner] + [planned switch_x4_ff]}]
        set buffer_gain [measured gain $corner]

        puts ""
        puts [format "%s: %s = %.1f fF (kit ddnwpsub %s = %.1f fF, ratio %.3f), %s = %.1f fF, A_buff = %.4f" \
            $corner [name_of well] $well [name_of diode] $diode [expr {$well / $diode}] \
            [name_of cin] [measured cin $corner] $buffer_gain]
        puts [format "  %6s %8s %8s %8s %8s %8s %8s %8s %7s %7s" "d (V)" "C1 (fF)" "C2 (fF)" \
            "Cpx" "Cpx4" Cpx/C1 Cpx4/C2 Cpx4/C1 X gain]
        set xs {}
        set gains {}
        foreach {key1 key2 offset} {c_lo c_hi -1 c_mid c_mid 0 c_hi c_lo 1} {
            set c1 [measured $key1 $corner]
            set c2 [measured $key2 $corner]
            set x [x_factor $c1 $c2 $cpx $cpx4]
            set gain [stage_gain $buffer_gain $x]
            lappend xs $x
            lappend gains $gain
            puts [format "  %+6.2f %8.1f %8.1f %8.1f %8.1f %8.4f %8.4f %8.4f %7.4f %7.4f" \
                [expr {$offset * $swing}] $c1 $c2 $cpx $cpx4 \
                [expr {$cpx / $c1}] [expr {$cpx4 / $c2}] [expr {$cpx4 / $c1}] $x $gain]
        }
        set spread [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        set worst_x [tcl::mathfunc::max {*}$xs]
        set worst_gain [tcl::mathfunc::min {*}$gains]
        puts [format "  X <= %.2f: %s, spread %.4f <= %.2f: %s, gain %.4f >= %.2f: %s" \
            [bound x_max] [verdict [expr {$worst_x <= [bound x_max]}]] \
            $spread [bound x_spread] [verdict [expr {$spread <= [bound x_spread]}]] \
            $worst_gain [bound residue_gain] [verdict [expr {$worst_gain >= [bound residue_gain]}]]]
        run_line moscap_cv $corner
        run_line buffer_window $corner
    }
}

# Print the buffer window, the supply budget and the Pelgrom estimates
proc size::print_window_supply_matching {} {
    variable corners
    set swing [expr {[planned vref_v] / 2.0}]
    set low [expr {[planned vcm_v] - $swing}]
    set high [expr {[planned vcm_v] + $swing}]
    heading "5. Buffer window, supply and mismatch"

    puts [format "Buffer window against vin %.2f .. %.2f V" $low $high]
    puts [format "%-8s %6s %6s %7s %14s %8s %11s %8s" corner [name_of lo] [name_of hi] window \
        [name_of itail_dev] [name_of bend] "tail, bend" vdd]
    foreach corner $corners {
        set lo [measured lo $corner]
        set hi [measured hi $corner]
        set covered [expr {$lo <= $low && $hi >= $high}]
        set steady [expr {abs([measured itail_dev $corner]) <= [bound tail_dev_pct]
                          && [measured bend $corner] <= [bound bend_mv]}]
        puts [format "%-8s %6.3f %6.3f %7s %14.1f %8.2f %11s %8.2f" $corner $lo $hi \
            [verdict $covered] [measured itail_dev $corner] [measured bend $corner] \
            [verdict $steady] [planned vdd_v $corner]]
        run_line buffer_window $corner
    }
    puts "Tail within [bound tail_dev_pct] % and bend within [bound bend_mv] mV over the window."

    # supply branches
    set tail [planned buffer_tail_ua]
    set tap [expr {$tail * [planned tap_share]}]
    set ladder [expr {[planned vref_v] / [planned ladder_ohm] * 1e6}]
    set branches [list \
        "buffer tail" [planned buffers] $tail \
        "bias tap through the stage" [planned supply_taps] $tap \
        "comparator" [planned comparators] [planned comparator_ua] \
        "ladder, vref/[planned ladder_ohm] ohm" 1 $ladder \
        "bias cell branch" [planned bias_branches] [planned bias_branch_ua]]
    puts ""
    puts "Supply budget against [bound supply_ma] mA"
    puts [format "%-28s %6s %10s %11s" branch count "each (uA)" "total (uA)"]
    set sum 0.0
    foreach {branch count each} $branches {
        set total [expr {$count * $each}]
        set sum [expr {$sum + $total}]
        puts [format "%-28s %6d %10.1f %11.1f" $branch $count $each $total]
    }
    puts [format "%-28s %6s %10s %11.1f  = %.3f mA, %s" sum "" "" $sum [expr {$sum / 1e3}] \
        [verdict [expr {$sum / 1e3 <= [bound supply_ma]}]]]
    set per_buffer [expr {$tail + $tap}]
    foreach corner $corners {
        puts [format "one buffer with its tap %.1f uA    (%s %s = %g)" $per_buffer $corner \
            [name_of idd] [measured idd $corner]]
        run_line buffer_window $corner
    }
    puts "The whole supply is measured by the supply testbench (supply.current_ma), not run yet."

    # comparator offset
    set width [planned comparator_w_um]
    set length [planned comparator_l_um]
    set device [sigma_vt [planned avt_mv_um] [expr {$width * $length}]]
    set pair [expr {sqrt(2.0) * $device}]
    puts ""
    puts [format "Comparator pair %.2f x %.2f um: sigma VT %.2f mV a device, %.2f mV a pair" \
        $width $length $device $pair]
    puts [format "  3 sigma = %.1f mV against +-%g mV, %s" [expr {3.0 * $pair}] \
        [bound offset_mv] [verdict [expr {3.0 * $pair <= [bound offset_mv]}]]]
    puts "  Monte Carlo figure from the threshold testbench (threshold_error_mc), not run yet."

    # tap current
    set area [planned tap_gate_um2]
    set gm_over_i [expr {2.0 / [planned tap_overdrive_v]}]
    set unit [sigma_current [planned avt_mv_um] [planned abeta_pct_um] $area $gm_over_i]
    set taps [planned taps]
    set to_mean [expr {$unit * sqrt(1.0 - 1.0 / $taps)}]
    set farthest [farthest_tap_sigma $unit $taps]
    puts [format "Tap of %g um2 at %.2f V overdrive (gm/I %.1f /V): sigma VT %.2f mV, sigma beta %.3f %%" \
        $area [planned tap_overdrive_v] $gm_over_i [sigma_vt [planned avt_mv_um] $area] \
        [expr {[planned abeta_pct_um] / sqrt($area)}]]
    puts [format "  sigma I = %.3f %%, one tap against the mean of %d: 3 sigma = %.2f %% against +-%g %%, %s" \
        $unit $taps [expr {3.0 * $to_mean}] [bound tap_pct] \
        [verdict [expr {3.0 * $to_mean <= [bound tap_pct]}]]]
    puts [format "  tap farthest from the mean (the row's figure, 20000 draws): 3 sigma = %.2f %%, %s" \
        [expr {3.0 * $farthest}] [verdict [expr {3.0 * $farthest <= [bound tap_pct]}]]]
    puts "  Monte Carlo figure from the bias testbench (tap_mismatch), not run yet."
}

# Main

proc size::main {arguments} {
    variable here
    variable runs
    if {[llength $arguments] > 1} { refuse "usage: size.tcl ?RUN_FOLDER?" }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } else {
        set folder [file join [file dirname $here] build study]
    }

    load_plan [file join $here plan.tcl]
    puts "Reading the study runs in $folder"
    load_runs $folder
    puts "Plan sizing/plan.tcl, capacitor cell [planned cap_cell]"

    print_ktc
    print_dnl
    print_settling
    print_x_budget
    print_window_supply_matching
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {SIZE INPUT}} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "size.tcl: stopped, nothing computed from these runs"
        exit 1
    }
}
