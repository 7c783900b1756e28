namespace eval measure {
    namespace export values value ideal_code code_error next_codes
}

# figures printed by ngspice as "name = number", last one wins
proc measure::values {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name number]} {
            set name [string tolower $name]
            if {[string is double -strict $number]} {
                dict set found $name $number
            } elseif {[string match -nocase *failed* $line]} {
                dict set found $name failed
            }
        } elseif {[regexp -nocase {meas\S*\s+\S+\s+(\w+).*failed} $line -> name]} {
            dict set found [string tolower $name] failed
        }
    }
    return $found
}

proc measure::value {found name} {
    set name [string tolower $name]
    if {![dict exists $found $name]} {
        error "no figure $name in the simulation log"
    }
    set number [dict get $found $name]
    if {![string is double -strict $number]} {
        error "the measure $name failed"
    }
    return $number
}

# the code whose frequency is nearest the target; a tie goes to the lower code
proc measure::ideal_code {frequencies target} {
    if {[dict size $frequencies] == 0} {
        error "no frequencies to choose from"
    }
    set best ""
    foreach code [lsort -integer [dict keys $frequencies]] {
        set frequency [dict get $frequencies $code]
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "code $code has no frequency ($frequency)"
        }
        set distance [expr {abs($frequency - $target)}]
        if {$best eq "" || $distance < $nearest} {
            set best $code
            set nearest $distance
        }
    }
    return $best
}

proc measure::code_error {landed ideal} {
    foreach code [list $landed $ideal] {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "band code $code is not between 0 and 15"
        }
    }
    return [expr {abs($landed - $ideal)}]
}

# codes still to simulate before the nearest one is known; frequency falls
# with code, so only the neighbour on the target's side can be nearer
proc measure::next_codes {frequencies target} {
    set ideal [ideal_code $frequencies $target]
    set frequency [dict get $frequencies $ideal]
    if {$frequency > $target} {
        set code [expr {$ideal + 1}]
    } elseif {$frequency < $target} {
        set code [expr {$ideal - 1}]
    } else {
        return {}
    }
    if {$code < 0 || $code > 15 || [dict exists $frequencies $code]} {
        return {}
    }
    return $code
}

# band code from the four bit levels, b0 first; a level between the
# thresholds means the logic never settled
proc measure::band_code {levels supply} {
    if {[llength $levels] != 4} {
        error "four bit levels wanted, got [llength $levels]"
    }
    set code 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "bit level $level is not a number"
        }
        if {$level > 0.8 * $supply} {
            incr code $weight
        } elseif {$level >= 0.2 * $supply} {
            error "bit level $level V is neither low nor high"
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# the first line of an ngspice log that voids the run, or nothing
proc measure::log_problem {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|^\s*meas.*failed} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# one ngspice run in its own deck and log under dir; its figures, or an error
proc measure::run_deck {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set status [catch {exec ngspice -b $deck >& $log}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed in $name, see $log"
    }
    set problem [measure::log_problem $output]
    if {$problem ne ""} {
        error "ngspice failed in $name: $problem"
    }
    return [measure::values $output]
}

# band code sources through 50 ohm, set by the parameters bit0 to bit3
proc measure::band_sources {} {
    set text ""
    foreach bit {0 1 2 3} {
        append text "vb$bit b${bit}_source 0 \{bit$bit*vdd\}\n"
        append text "rb$bit b${bit}_source b$bit 50\n"
    }
    return $text
}

proc measure::band_bits {code} {
    set text ""
    foreach bit {0 1 2 3} {
        append text "alterparam bit$bit=[expr {($code >> $bit) & 1}]\n"
    }
    return $text
}

# the values of SIGNOFF_ settings in the order named, or an error naming the first missing
proc measure::settings {names} {
    global env
    set found {}
    foreach name $names {
        if {![info exists env(SIGNOFF_$name)]} {
            error "SIGNOFF_$name is not set; run this bench through signoff"
        }
        lappend found $env(SIGNOFF_$name)
    }
    return $found
}

# when the bench is the script run, not sourced: its figures, or its error and exit status 1
proc measure::script {name command} {
    if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} {
        return
    }
    if {[catch {uplevel #0 $command} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    puts [join $figures "\n"]
}
