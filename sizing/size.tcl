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
    # Both MOSCAP cells are read, so the one the plan does not hold can be shown beside it.
    variable figures {
        moscap_cv        moscap_p_12.c_lo      c12_lo_ff
        moscap_cv        moscap_p_12.c_mid     c12_mid_ff
        moscap_cv        moscap_p_12.c_hi      c12_hi_ff
        moscap_cv        moscap_p_12.well      well12_ff
        moscap_cv        moscap_p_12.diode     diode12_ff
        moscap_cv        moscap_p_dense.c_lo   cd_lo_ff
        moscap_cv        moscap_p_dense.c_mid  cd_mid_ff
        moscap_cv        moscap_p_dense.c_hi   cd_hi_ff
        moscap_cv        moscap_p_dense.well   welld_ff
        moscap_cv        moscap_p_dense.diode  dioded_ff
        buffer_window    lo                    lo_v
        buffer_window    hi                    hi_v
        buffer_window    gain                  gain
        buffer_window    bend                  bend_mv
        buffer_window    a0_db                 a0_db
        buffer_window    cin                   cin_ff
        buffer_window    tau                   tau_ns
        buffer_window    ion                   ion_ua
        buffer_window    cl                    cl_ff
        buffer_window    window_tap            tap_ua
        buffer_step      settle_dn             settle_dn_pct
        buffer_step      settle_up             settle_up_pct
        buffer_step      settle                settle_pct
        buffer_step      t_on                  t_on_ns
        buffer_step      slew                  t_slew_ns
        buffer_step      ioff                  ioff_ua
        buffer_step      idd                   idd_ua
        buffer_step      tap                   tap_ua
        buffer_step      bias                  bias_ua
        buffer_open_loop a0_open_db            a0_open_db
        buffer_open_loop offset                offset_mv
        buffer_open_loop swing                 swing_mv
    }

    # capacitor cells the plan may name
    variable cap_cells {moscap_p_12 moscap_p_dense}

    # figures that divide or set a time constant, so zero or less is garbled
    variable positive_figures {c12_lo_ff c12_mid_ff c12_hi_ff cd_lo_ff cd_mid_ff cd_hi_ff tau_ns tap_ua}

    # bounds from the specification and the design review
    variable bounds {
        residue_gain     1.80
        x_max            0.16
        x_spread         0.05
        settle_error_pct 0.5
        offset_mv        50
        tap_pct          3
        supply_ma        1.2
        buffer_supply_ma 0.9
        bend_mv          2
    }

    # plan entries that must be numbers
    variable plan_numbers {
        vcm_v vb_v vref_v bits noise_row_bits comparators sample_rate_hz phi2_ns
        x_wells switch_x_ff switch_x4_ff buffers buffer_tail_ua buffer_mirror_gain
        buffer_output_ua buffer_miller_ff buffer_gm_id buffer_turn_on_ns
        load_caps load_wells load_wiring_ff cox_ff_um2 comparator_w_um comparator_l_um
        comparator_pairs comparator_ua avt_mv_um abeta_pct_um tap_gate_um2 tap_overdrive_v taps
        ladder_ohm supply_taps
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

# Give X and the residue gain at d = -0.2, 0 and +0.2 V, with the worst X and least gain
# C1 holds vinp - vb with vinp = vcm + d and C2 holds vb - vinn with vinn = vcm - d, so
# C1 = C(vcm + d) and C2 = C(vcm - d).
proc size::x_over_input {c_lo c_mid c_hi cpx cpx4 buffer_gain} {
    set rows {}
    set xs {}
    set gains {}
    foreach {side c1 c2} [list -1 $c_lo $c_hi 0 $c_mid $c_mid 1 $c_hi $c_lo] {
        set x [x_factor $c1 $c2 $cpx $cpx4]
        set gain [stage_gain $buffer_gain $x]
        lappend rows [list $side $c1 $c2 $x $gain]
        lappend xs $x
        lappend gains $gain
    }
    return [dict create rows $rows worst_x [tcl::mathfunc::max {*}$xs] \
                least_gain [tcl::mathfunc::min {*}$gains] \
                spread [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
}

# Give the buffer gain and open-loop A0 that a residue gain needs at X
# A_needed = G (1 + X)/(2 + X) and A0 = A_needed/(1 - A_needed). From X = 0.25 at G = 1.80,
# A_needed reaches 1 and no A0 is enough, so a0 is left empty.
proc size::a0_needed {residue_gain x} {
    set needed [expr {$residue_gain * (1.0 + $x) / (2.0 + $x)}]
    if {$needed >= 1.0} { return [dict create a_needed $needed a0 {}] }
    return [dict create a_needed $needed a0 [expr {$needed / (1.0 - $needed)}]]
}

# Give the first stage's slew time over a step, in ns
# The tail current charges Cc, so the output moves at I_tail/Cc.
proc size::slew_time {step_v miller_ff tail_ua} {
    return [expr {$step_v * $miller_ff * 1e-15 / ($tail_ua * 1e-6) * 1e9}]
}

# Give the closed-loop time constant Cc/gm1 of the buffer in unity gain, in ns
# gm1 belongs to one side of the pair at half the tail. The output pole is taken as far
# above the unity-gain frequency.
proc size::miller_tau {miller_ff tail_ua gm_id} {
    set gm [expr {$gm_id * $tail_ua * 1e-6 / 2.0}]
    return [expr {$miller_ff * 1e-15 / $gm * 1e9}]
}

# Add turn-on, slew and linear settling against Phi2, times in ns
# The linear part takes the whole step down to the allowed error, t_lin = tau ln(step/error),
# which overstates it by what the slew already covered. The error at the end of Phi2 is the
# step decayed over the time left after turn-on and slew.
proc size::settling_budget {turn_on_ns slew_ns tau_ns step_v allowed_v phi2_ns} {
    set linear [expr {$tau_ns * log($step_v / $allowed_v)}]
    set total [expr {$turn_on_ns + $slew_ns + $linear}]
    set left [expr {$phi2_ns - $turn_on_ns - $slew_ns}]
    set error [expr {$left > 0.0 ? $step_v * exp(-$left / $tau_ns) : $step_v}]
    return [dict create linear $linear total $total fits [expr {$total <= $phi2_ns}] \
                error_v $error]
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
    variable cap_cells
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
    if {[dict get $plan cap_cell] ni $cap_cells} {
        refuse "$path: plan entry cap_cell = '[dict get $plan cap_cell]' is none of $cap_cells"
    }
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
    variable positive_figures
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
                } elseif {$name in $positive_figures && [dict get $record values $name] <= 0.0} {
                    lappend problems "$path: $name must be above zero, not [dict get $record values $name]"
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

# Give a figure of a capacitor cell, the plan's cell unless another is named
proc size::cap {key corner {cell {}}} {
    if {$cell eq ""} { set cell [planned cap_cell] }
    return [measured $cell.$key $corner]
}

proc size::cap_name {key {cell {}}} {
    if {$cell eq ""} { set cell [planned cap_cell] }
    return [name_of $cell.$key]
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
    puts [format "%-8s %9s %9s %9s %13s %14s" corner [cap_name c_lo] [cap_name c_mid] \
        [cap_name c_hi] "C/bound n=$low" "C/bound n=$high"]
    foreach corner $corners {
        set kelvin [expr {[planned temp_c $corner] + 273.15}]
        set least [expr {min([cap c_lo $corner], [cap c_mid $corner], [cap c_hi $corner]) * 1e-15}]
        puts [format "%-8s %9.1f %9.1f %9.1f %13.2f %14.2f" $corner \
            [cap c_lo $corner] [cap c_mid $corner] [cap c_hi $corner] \
            [expr {$least / [ktc_capacitor $kelvin $low $full_scale]}] \
            [expr {$least / [ktc_capacitor $kelvin $high $full_scale]}]]
        run_line moscap_cv $corner
    }
}

# Print eq. 6.13 over A0, then for the three measured figures of A0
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

    # closed loop
    puts ""
    puts "Closed loop: A0 from [name_of a0_db], and from the gain g as g/(1 - g)"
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

    # open loop
    puts ""
    puts "Open loop: A0 from [name_of a0_open_db], with the output swing and the offset"
    puts [format "%-8s %10s %8s %10s %9s %10s" corner [name_of a0_open_db] A0 "DNL (LSB)" \
        [name_of swing] [name_of offset]]
    foreach corner $corners {
        set decibels [measured a0_open_db $corner]
        set a0 [expr {10.0 ** ($decibels / 20.0)}]
        puts [format "%-8s %10.2f %8.1f %10.3f %9.2f %10.3f" $corner $decibels $a0 \
            [dnl_of_a0 $a0 $comparators $bits] [measured swing $corner] [measured offset $corner]]
        run_line buffer_open_loop $corner
    }
    puts "The stage's own residue gain comes from the residue testbench (residue.gain), in doc/stage-schematic.md."
}

# Print the load and the two-stage settling budget of a buffer output
proc size::print_settling {} {
    variable corners
    set phi2 [planned phi2_ns]
    set step [planned vref_v]
    set residue [expr {$step / 2.0}]
    set allowed [expr {[bound settle_error_pct] / 100.0 * $residue}]
    set tail [planned buffer_tail_ua]
    set gain [planned buffer_mirror_gain]
    set miller [planned buffer_miller_ff]
    set gm_id [planned buffer_gm_id]
    set turn_on [planned buffer_turn_on_ns]
    set gates_ff [expr {[planned comparators] * [planned comparator_w_um]
                        * [planned comparator_l_um] * [planned cox_ff_um2]}]
    heading [format "3. Settling of one buffer output in Phi2 (%.1f ns, error <= %g %% of the %.2f V residue)" \
        $phi2 [bound settle_error_pct] $residue]

    set ugb [expr {[planned bits] * log(2.0) * [planned sample_rate_hz] / acos(-1.0)}]
    puts [format "UGB of eq. 6.10 for reference: %.1f MHz" [expr {$ugb / 1e6}]]
    puts [format "Step %.2f V at one output, allowed error %.2f mV, ln(step/error) = %.2f" \
        $step [expr {$allowed * 1e3}] [expr {log($step / $allowed)}]]
    puts [format "Two stages: tail %.0f uA by the plan (x%g mirror), Cc %.0f fF (estimate), gm/Id %.1f /V\
        (gm1 %.3f mS), turn-on budget %.2f ns" $tail $gain $miller $gm_id \
        [expr {$gm_id * $tail / 2.0 * 1e-3}] $turn_on]
    puts "Load: next stage's [planned load_caps] capacitors at their largest C, [planned load_wells]\
          wells, [planned comparators] comparator gates, wiring"
    puts "Hand figures are CL, slew = step Cc/I_tail, tau = Cc/gm1 and t_lin = tau ln(step/error),\
          with I_tail = x$gain the tap that the bias cell gives the buffer ([name_of tap]).\
          Every figure shown by its run-record name is measured, and 'from [name_of tau]' puts the\
          measured tau into the hand sums."

    foreach corner $corners {
        set tail_cell [expr {$gain * [measured tap $corner]}]
        set slew [slew_time $step $miller $tail_cell]
        set tau [miller_tau $miller $tail_cell $gm_id]
        set hand [settling_budget $turn_on $slew $tau $step $allowed $phi2]
        set cap [expr {max([cap c_lo $corner], [cap c_mid $corner], [cap c_hi $corner])}]
        set wells_ff [expr {[planned load_wells] * [cap well $corner]}]
        set load [expr {[planned load_caps] * $cap + $wells_ff + $gates_ff + [planned load_wiring_ff]}]
        set bench [settling_budget $turn_on $slew [measured tau $corner] $step $allowed $phi2]

        puts ""
        puts $corner
        puts [format "  CL = %d x %.1f + %.1f well + %.1f gates + %.1f wiring = %.1f fF   (%s = %g)" \
            [planned load_caps] $cap $wells_ff $gates_ff [planned load_wiring_ff] $load \
            [name_of cl] [measured cl $corner]]
        puts [format "  tail     %.1f uA, x%g the bias cell's tap      (%s = %g, plan %.0f uA)" \
            $tail_cell $gain [name_of tap] [measured tap $corner] $tail]
        puts [format "  turn-on  %s = %g against %.2f ns, %s" [name_of t_on] [measured t_on $corner] \
            $turn_on [verdict [expr {[measured t_on $corner] <= $turn_on}]]]
        puts [format "  slew     %.2f ns by hand                 (%s = %g, Phi2 to 90 %%)" \
            $slew [name_of slew] [measured slew $corner]]
        puts [format "  tau      %.3f ns by hand                (%s = %g)" \
            $tau [name_of tau] [measured tau $corner]]
        puts [format "  t_lin    %.2f ns by hand, %.2f ns from %s" \
            [dict get $hand linear] [dict get $bench linear] [name_of tau]]
        puts [format "  total    %.2f ns by hand (%s), %.2f ns from %s (%s), against %.1f ns" \
            [dict get $hand total] [verdict [dict get $hand fits]] \
            [dict get $bench total] [name_of tau] [verdict [dict get $bench fits]] $phi2]
        puts [format "  error at %.1f ns  %.3f %% by hand, %.3f %% from %s   (%s = %g, %s = %g, %s = %g)" \
            $phi2 [expr {100.0 * [dict get $hand error_v] / $residue}] \
            [expr {100.0 * [dict get $bench error_v] / $residue}] [name_of tau] \
            [name_of settle] [measured settle $corner] [name_of settle_dn] [measured settle_dn $corner] \
            [name_of settle_up] [measured settle_up $corner]]
        run_line buffer_window $corner
        run_line buffer_step $corner
    }
    puts "The stage with its real switches is measured by the settle testbench (settle.error_pct), in doc/stage-schematic.md."
}

# Print X of eq. 4.14 term by term at the input extremes and mid
proc size::print_x_budget {} {
    variable corners
    variable cap_cells
    set swing [expr {[planned vref_v] / 2.0}]
    set cell [planned cap_cell]
    set other [lsearch -inline -not -exact $cap_cells $cell]
    heading "4. Parasitic factor X and residue gain (eq. 4.14)"
    puts "Cpx = [planned x_wells] wells of $cell on x + switch [planned switch_x_ff] fF,\
          Cpx4 = buffer input ([name_of cin]) + switch [planned switch_x4_ff] fF"
    puts "At a differential input 2d, C1 holds vinp - vb with vinp = vcm + d, and C2 holds\
          vb - vinn with vinn = vcm - d, so C1 = C(vcm + d) and C2 = C(vcm - d)."

    foreach corner $corners {
        set well [cap well $corner]
        set diode [cap diode $corner]
        set cpx [expr {[planned x_wells] * $well + [planned switch_x_ff]}]
        set cpx4 [expr {[measured cin $corner] + [planned switch_x4_ff]}]
        set buffer_gain [measured gain $corner]
        set sweep [x_over_input [cap c_lo $corner] [cap c_mid $corner] [cap c_hi $corner] \
            $cpx $cpx4 $buffer_gain]

        puts ""
        puts [format "%s: %s = %.1f fF (kit ddnwpsub %s = %.1f fF, ratio %.3f), %s = %.1f fF, A_buff = %.4f" \
            $corner [cap_name well] $well [cap_name diode] $diode [expr {$well / $diode}] \
            [name_of cin] [measured cin $corner] $buffer_gain]
        puts [format "  %6s %8s %8s %8s %8s %8s %8s %8s %7s %7s" "d (V)" "C1 (fF)" "C2 (fF)" \
            "Cpx" "Cpx4" Cpx/C1 Cpx4/C2 Cpx4/C1 X gain]
        foreach row [dict get $sweep rows] {
            lassign $row side c1 c2 x gain
            puts [format "  %+6.2f %8.1f %8.1f %8.1f %8.1f %8.4f %8.4f %8.4f %7.4f %7.4f" \
                [expr {$side * $swing}] $c1 $c2 $cpx $cpx4 \
                [expr {$cpx / $c1}] [expr {$cpx4 / $c2}] [expr {$cpx4 / $c1}] $x $gain]
        }
        set worst_x [dict get $sweep worst_x]
        set spread [dict get $sweep spread]
        set least_gain [dict get $sweep least_gain]
        puts [format "  X <= %.2f: %s, spread %.4f <= %.2f: %s, least gain %.4f >= %.2f: %s" \
            [bound x_max] [verdict [expr {$worst_x <= [bound x_max]}]] \
            $spread [bound x_spread] [verdict [expr {$spread <= [bound x_spread]}]] \
            $least_gain [bound residue_gain] [verdict [expr {$least_gain >= [bound residue_gain]}]]]

        # buffer gain that the residue gain row needs at the worst X
        set needed [a0_needed [bound residue_gain] $worst_x]
        if {[dict get $needed a0] eq ""} {
            puts [format "  residue gain %.2f at X = %.4f needs A_buff >= %.4f, which no A0 reaches, %s" \
                [bound residue_gain] $worst_x [dict get $needed a_needed] [verdict 0]]
        } else {
            set needed_db [expr {20.0 * log10([dict get $needed a0])}]
            puts [format "  residue gain %.2f at X = %.4f needs A_buff >= %.6f, A0 >= %.1f = %.2f dB   (%s = %g), %s" \
                [bound residue_gain] $worst_x [dict get $needed a_needed] [dict get $needed a0] \
                $needed_db [name_of a0_db] [measured a0_db $corner] \
                [verdict [expr {[measured a0_db $corner] >= $needed_db}]]]
        }

        # the other capacitor cell in the same place
        set compared [x_over_input [cap c_lo $corner $other] [cap c_mid $corner $other] \
            [cap c_hi $corner $other] \
            [expr {[planned x_wells] * [cap well $corner $other] + [planned switch_x_ff]}] \
            $cpx4 $buffer_gain]
        puts [format "  worst X %.4f with %s, against %.4f with %s" \
            $worst_x $cell [dict get $compared worst_x] $other]
        run_line moscap_cv $corner
        run_line buffer_window $corner
    }
}

# Print the buffer window, the supply budget and the Pelgrom estimates
proc size::print_window_supply_matching {} {
    variable corners
    set swing [expr {[planned vref_v] / 2.0}]

    # Round the edges to the microvolt, because 0.30 - 0.20 is a hair under 0.10 in binary
    # and would fail a window edge read as exactly 0.10.
    set low [expr {round(([planned vcm_v] - $swing) * 1e6) / 1e6}]
    set high [expr {round(([planned vcm_v] + $swing) * 1e6) / 1e6}]
    heading "5. Buffer window, supply and mismatch"

    puts [format "Buffer window against vin %.2f .. %.2f V, bend within %g mV" $low $high [bound bend_mv]]
    puts [format "%-8s %6s %6s %8s %7s %8s %8s" corner [name_of lo] [name_of hi] [name_of bend] window vdd \
        [name_of window_tap]]
    foreach corner $corners {
        set lo [measured lo $corner]
        set hi [measured hi $corner]
        set bend [measured bend $corner]
        set fits [expr {$lo <= $low && $hi >= $high && $bend <= [bound bend_mv]}]
        puts [format "%-8s %6.3f %6.3f %8.2f %7s %8.2f %8.2f" $corner $lo $hi $bend [verdict $fits] \
            [planned vdd_v $corner] [measured window_tap $corner]]
        run_line buffer_window $corner
    }

    # branches besides the buffers
    set tail [planned buffer_tail_ua]
    set tap [expr {$tail / [planned buffer_mirror_gain]}]
    set output [planned buffer_output_ua]
    set ladder [expr {[planned vref_v] / [planned ladder_ohm] * 1e6}]
    set branches [list \
        "comparator" [planned comparators] [planned comparator_ua] \
        "ladder, vref/[planned ladder_ohm] ohm" 1 $ladder]
    puts ""
    puts [format "Supply of the %d buffers against %g mA (DR-15), and of the stage with the bias cell\
        against %g mA" [planned buffers] [bound buffer_supply_ma] [bound supply_ma]]
    puts [format "%-28s %6s %10s %11s" branch count "each (uA)" "total (uA)"]
    set others 0.0
    foreach {branch count each} $branches {
        set total [expr {$count * $each}]
        set others [expr {$others + $total}]
        puts [format "%-28s %6d %10.1f %11.1f" $branch $count $each $total]
    }
    puts [format "%-28s %6s %10s %11.1f" "sum besides buffers and bias" "" "" $others]
    puts [format "One buffer on by the plan: tail %.0f + tap %.0f + output %.0f = %.0f uA.\
        The %d supply taps run through the buffers and are inside %s, and the bias cell's own\
        branches are %s." \
        $tail $tap $output [expr {$tail + $tap + $output}] [planned supply_taps] [name_of idd] \
        [name_of bias]]

    # measured buffers, and the mean their on and off currents give over a cycle
    set period_ns [expr {1e9 / [planned sample_rate_hz]}]
    set duty [expr {[planned phi2_ns] / $period_ns}]
    puts [format "Duty mean = %.2f %s + %.2f %s" $duty [name_of ion] [expr {1.0 - $duty}] [name_of ioff]]
    puts [format "%-8s %8s %8s %9s %8s %9s %7s %8s %9s %7s" corner [name_of ion] [name_of ioff] \
        "duty mean" [name_of idd] "buffers" \
        "[format %g [bound buffer_supply_ma]] mA" [name_of bias] stage "[format %g [bound supply_ma]] mA"]
    foreach corner $corners {
        set buffers [expr {[planned buffers] * [measured idd $corner]}]
        set stage [expr {$buffers + $others + [measured bias $corner]}]
        puts [format "%-8s %8.1f %8.1f %9.1f %8.1f %9.1f %7s %8.1f %9.1f %7s" $corner \
            [measured ion $corner] [measured ioff $corner] \
            [expr {$duty * [measured ion $corner] + (1.0 - $duty) * [measured ioff $corner]}] \
            [measured idd $corner] $buffers \
            [verdict [expr {$buffers / 1e3 <= [bound buffer_supply_ma]}]] \
            [measured bias $corner] $stage [verdict [expr {$stage / 1e3 <= [bound supply_ma]}]]]
        run_line buffer_window $corner
        run_line buffer_step $corner
    }
    puts "The whole supply of stage and bias cell is measured by the supply testbench (supply.current_ma), in doc/stage-schematic.md."

    # comparator offset
    # The reference pair drives the same latch nodes as the input pair, so its offset adds in
    # power to the input pair's at equal gm.
    set width [planned comparator_w_um]
    set length [planned comparator_l_um]
    set device [sigma_vt [planned avt_mv_um] [expr {$width * $length}]]
    set pair [expr {sqrt(2.0) * $device}]
    set comparator [expr {sqrt([planned comparator_pairs]) * $pair}]
    puts ""
    puts [format "Comparator pair %.2f x %.2f um: sigma VT %.2f mV a device, %.2f mV a pair" \
        $width $length $device $pair]
    puts [format "  %d pairs a comparator: sigma %.2f mV, 3 sigma = %.1f mV against +-%g mV, %s" \
        [planned comparator_pairs] $comparator [expr {3.0 * $comparator}] \
        [bound offset_mv] [verdict [expr {3.0 * $comparator <= [bound offset_mv]}]]]
    puts "  Monte Carlo figure from the threshold testbench (error_hi_mv, error_lo_mv), in the stage guide."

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
    variable here
    print_tap_monte_carlo $unit $farthest [file join [file dirname $here] build bias bias.mc.txt]
}

# Print the tap Monte Carlo of make bias-mc beside the Pelgrom figures, when it has been run,
# and give the two ratios of estimate to Monte Carlo
proc size::print_tap_monte_carlo {unit farthest path} {
    if {![file exists $path]} {
        puts "  Monte Carlo of the bias testbench: no $path here; make bias-mc writes it."
        return {}
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^# run: (.*)$} $text -> run]
            || ![regexp {tap_dev_pct=[-0-9.e]+\.\.[-0-9.e]+\(sigma ([0-9.e]+)\)} $text -> sigma_row]} {
        refuse "$path: no run line or no tap_dev_pct sigma"
    }
    set sigmas {}
    foreach tap {1 2 3 4} {
        if {![regexp "tap${tap}_dev_pct=\\S+\\(sigma (\[0-9.e\]+)\\)" $text -> sigma]} {
            refuse "$path: no tap${tap}_dev_pct sigma"
        }
        lappend sigmas $sigma
    }
    set mean_to_mean [expr {([tcl::mathop::+ {*}$sigmas] / 4.0) / sqrt(1.0 - 1.0 / 4)}]
    puts "  Monte Carlo ($run):"
    puts [format "    sigma I a tap from the spread about the mean of four: %.3f %% against Pelgrom's %.3f %%, ratio %.2f" \
        $mean_to_mean $unit [expr {$unit / $mean_to_mean}]]
    puts [format "    row figure: sigma %.3f %% against %.3f %% from the draws, ratio %.2f" \
        $sigma_row $farthest [expr {$farthest / $sigma_row}]]
    return [list [expr {$unit / $mean_to_mean}] [expr {$farthest / $sigma_row}]]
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
