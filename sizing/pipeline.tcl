# Behavioural 1.5-bit pipeline
namespace eval pipeline {
    variable stages 8
}

# Convert one input (differential, in units of Vref) to a 10-bit code
proc pipeline::convert {x a0} {
    variable stages
    set estimate 0.0
    set weight 0.5

    # run the 1.5-bit stages
    # The first stage's finite gain scales the whole residue, DAC step included, as the
    # charge pump does (Vres = A_buff (2 Vin - Vdac)). Scaling only the input term would
    # leave no gap at the thresholds.
    for {set stage 0} {$stage < $stages} {incr stage} {
        if {$x > 0.25} {
            set decision 1
        } elseif {$x < -0.25} {
            set decision -1
        } else {
            set decision 0
        }
        set gain [expr {$stage == 0 ? 1.0 - 1.0 / $a0 : 1.0}]
        set x [expr {$gain * (2.0 * $x - $decision)}]
        set estimate [expr {$estimate + $decision * $weight}]
        set weight [expr {$weight / 2.0}]
    }

    # resolve the last residue with a 2-bit flash
    set level [expr {int(floor(($x + 1.0) * 2.0))}]
    set level [expr {min(3, max(0, $level))}]
    set estimate [expr {$estimate + ($level - 1.5) * $weight}]

    # correct digitally with the ideal weights
    set code [expr {round(($estimate + 1.0) * 512.0 - 0.5)}]
    return [expr {min(1023, max(0, $code))}]
}

# Count the hits of each code over a ramp from -Vref to +Vref
proc pipeline::histogram {a0 points_per_lsb} {
    set points [expr {1024 * $points_per_lsb}]
    set step [expr {2.0 / $points}]
    set hits [lrepeat 1024 0]
    for {set i 0} {$i < $points} {incr i} {
        set code [convert [expr {-1.0 + ($i + 0.5) * $step}] $a0]
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    return $hits
}

# Find the DNL of every code from its width, against the mean full-code width
# A code next to an empty one is partial, so it is left out of the mean.
proc pipeline::dnl {hits} {
    set total 0
    set count 0
    for {set code 1} {$code < 1023} {incr code} {
        set below [lindex $hits [expr {$code - 1}]]
        set here [lindex $hits $code]
        set above [lindex $hits [expr {$code + 1}]]
        if {$below > 0 && $here > 0 && $above > 0} {
            incr total $here
            incr count
        }
    }
    set width [expr {double($total) / $count}]
    set result {}
    foreach here $hits {
        lappend result [expr {$here / $width - 1.0}]
    }
    return $result
}

# Measure the gap at each sub-ADC threshold, in LSB
# The DNL is summed over the codes met within 16 LSB of input either side of the
# threshold. That sum is minus the gap whatever the alignment of the codes to the jump,
# so a gap of 8 LSB reads 8, where a count of empty codes would read 7 or 8.
proc pipeline::threshold_gaps {a0 {points_per_lsb 16}} {
    set dnl [dnl [histogram $a0 $points_per_lsb]]
    set gaps {}
    foreach threshold {-0.25 0.25} {
        set first [convert [expr {$threshold - 16 / 512.0}] $a0]
        set last [convert [expr {$threshold + 16 / 512.0}] $a0]
        set sum 0.0
        for {set code [expr {$first + 1}]} {$code < $last} {incr code} {
            set sum [expr {$sum + [lindex $dnl $code]}]
        }
        lappend gaps [expr {-$sum}]
    }
    return $gaps
}
