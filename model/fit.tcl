namespace eval fit {
    namespace export knee law fit residual_pct error_pct
    variable terms {base step lsb_step bend tune tune_step}
}

# knee width of the softplus, n kT/q with n = 2
proc fit::knee {temperature} {
    check_number $temperature "temperature"
    return [expr {2.0 * 8.617333e-5 * ($temperature + 273.15)}]
}

# overdrive of the tuning pfet, smoothed through its cut-off
proc fit::softplus {excess width} {
    if {$excess > 40 * $width} {
        return $excess
    }
    return [expr {$width * log(1.0 + exp($excess / $width))}]
}

# share of the tuning branch that still slows the ring: 1 with the pfet off, 0 fully on
proc fit::share {card supply control} {
    dict with card {}
    set overdrive [softplus [expr {$supply - $control - $vt}] $knee]
    return [expr {$overdrive_half / ($overdrive_half + $overdrive)}]
}

# the law's columns at one point, in the order of terms
proc fit::columns {code share} {
    set lsb [expr {$code & 1}]
    return [list 1.0 [expr {$code - $lsb}] $lsb [expr {$code * $code}] $share [expr {$code * $share}]]
}

# period in ns and frequency in MHz, as ninring_vco.va computes them
proc fit::period {card supply control code} {
    variable terms
    set period 0.0
    foreach name $terms column [columns $code [share $card $supply $control]] {
        set period [expr {$period + [dict get $card $name] * $column}]
    }
    return $period
}

proc fit::law {card supply control code} {
    set period [period $card $supply $control $code]
    if {$period <= 0} {
        error "the law gives a period of $period ns at code $code and $control V"
    }
    return [expr {1e3 / $period}]
}

proc fit::check_number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        error "$what is not a number: \"$value\""
    }
}

# points are {code control frequency}, frequency in MHz
proc fit::check_points {points} {
    if {[llength $points] == 0} {
        error "no points"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "a point is code, control and frequency, got \"$point\""
        }
        lassign $point code control frequency
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "band code $code is not between 0 and 15"
        }
        check_number $control "control voltage"
        check_number $frequency "frequency"
        if {$frequency <= 0} {
            error "frequency $frequency at code $code and $control V is not positive"
        }
    }
}

# Gaussian elimination with partial pivoting, the matrix as a list of rows
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# The period is linear in its six terms once vt and overdrive_half are set, so they are
# solved by least squares on period times measured frequency, which is 1 for a perfect fit.
proc fit::terms {card supply points} {
    variable terms
    set size [llength $terms]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach point $points {
        lassign $point code control frequency
        set row {}
        foreach column [columns $code [share $card $supply $control]] {
            lappend row [expr {$column * $frequency * 1e-3}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * [lindex $row $j]}]
            }
            lset right $i [expr {[lindex $right $i] + $a}]
        }
    }
    foreach name $terms value [solve $normal $right] {
        dict set card $name $value
    }
    return $card
}

proc fit::cost {card supply points} {
    set sum 0.0
    foreach point $points {
        lassign $point code control frequency
        set error [expr {[period $card $supply $control $code] * $frequency * 1e-3 - 1.0}]
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# Fits the card to the points. vt and overdrive_half are searched on a grid, then on a
# grid ten times finer around the best point; a best point on the edge of the first grid
# means the knee lies outside what a pfet threshold allows, which fails the fit.
proc fit::fit {supply knee points} {
    check_number $supply "supply"
    check_number $knee "knee width"
    check_points $points
    if {[llength $points] < 12} {
        error "twelve points are needed to fit eight parameters, got [llength $points]"
    }
    set codes {}
    set controls {}
    foreach point $points {
        lappend codes [lindex $point 0]
        lappend controls [lindex $point 1]
    }
    if {[llength [lsort -unique $codes]] < 4 || [llength [lsort -unique $controls]] < 4} {
        error "the points need four codes and four control voltages"
    }

    set best ""
    foreach {vt_step half_ratio} {0.02 1.1 0.002 1.01} {
        if {$best eq ""} {
            set vts {}
            for {set i 0} {$i <= 60} {incr i} { lappend vts [expr {0.2 + $i * $vt_step}] }
            set halves {}
            for {set i 0} {$i <= 40} {incr i} { lappend halves [expr {0.05 * pow($half_ratio, $i)}] }
        } else {
            set vts {}
            set halves {}
            for {set i -10} {$i <= 10} {incr i} {
                lappend vts [expr {[dict get $best vt] + $i * $vt_step}]
                lappend halves [expr {[dict get $best overdrive_half] * pow($half_ratio, $i)}]
            }
        }
        foreach vt $vts {
            foreach half $halves {
                set card [dict create vt $vt knee $knee overdrive_half $half]
                if {[catch {terms $card $supply $points} card]} {
                    continue
                }
                set cost [cost $card $supply $points]
                if {$best eq "" || $cost < $best_cost} {
                    set best $card
                    set best_cost $cost
                    set edge [expr {$vt == [lindex $vts 0] || $vt == [lindex $vts end]
                        || $half == [lindex $halves 0] || $half == [lindex $halves end]}]
                }
            }
        }
        if {$best eq ""} {
            error "no point of the grid gives a fit"
        }
        if {$edge && $vt_step > 0.01} {
            error [format "the fit sits on the edge of its grid (vt %.3f V, overdrive_half %.3f V)" \
                [dict get $best vt] [dict get $best overdrive_half]]
        }
    }
    return $best
}

# largest misfit of the law, in % of the measured frequency
proc fit::residual_pct {card supply points} {
    check_points $points
    set worst 0.0
    foreach point $points {
        lassign $point code control frequency
        set worst [expr {max($worst, 100.0 * abs([law $card $supply $control $code] / $frequency - 1.0))}]
    }
    return $worst
}

# largest magnitude of model minus transistors, in % of the transistors
proc fit::error_pct {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model frequencies against [llength $transistors] transistor frequencies"
    }
    set worst 0.0
    foreach ours $model theirs $transistors {
        check_number $ours "model frequency"
        check_number $theirs "transistor frequency"
        if {$ours <= 0 || $theirs <= 0} {
            error "frequency is not positive ($ours against $theirs)"
        }
        set worst [expr {max($worst, 100.0 * abs($ours - $theirs) / $theirs)}]
    }
    return $worst
}
