source [file join [file dirname [info script]] .. bench lib measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc simulate {name} {
    global root cases
    set ::env(ROOT) $root
    if {[catch {exec ngspice -b [file join $cases $name.sp] 2>@1} output]} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    return $output
}

proc near {name found figure expected tolerance} {
    global passed failed
    if {[catch {measure::value $found $figure} value]} {
        incr failed
        puts "FAIL $name: $value"
    } elseif {abs($value - $expected) > $tolerance} {
        incr failed
        puts "FAIL $name: $figure is $value, expected $expected within $tolerance"
    } else {
        incr passed
    }
}

# a case that must stop with an error line and print no figure
proc refused {name output flag figure} {
    global passed failed
    set found [measure::values $output]
    if {![regexp -line {^Error: [a-z ]+:} $output]} {
        incr failed
        puts "FAIL $name: no error line"
    } elseif {[catch {measure::value $found $flag} value] || $value != 1} {
        incr failed
        puts "FAIL $name: $flag is not set"
    } elseif {[dict exists $found $figure]} {
        incr failed
        puts "FAIL $name: $figure was printed"
    } else {
        incr passed
    }
}

# phase of square waves at 500 MHz and 250 MHz
set found [measure::values [simulate phase_error]]
near "n late by 10 degrees" $found late_deg 10.0 0.05
near "cycles in 37 ns" $found late_cycles 16 0
near "n early by 5 degrees" $found early_deg 5.0 0.05
near "10 degrees at twice the period" $found slow_deg 10.0 0.05
near "fall alone off by 18 degrees" $found fall_deg 18.0 0.05
near "rise alone off by 9 degrees" $found rise_deg 9.0 0.05
near "in phase" $found common_deg 180.0 0.05
foreach flag {late_failed early_failed slow_failed fall_failed rise_failed common_failed} {
    near "$flag clear" $found $flag 0 0
}
refused "n not a number" [simulate phase_error_garbled] phase_failed departure
refused "window past the run" [simulate phase_error_short] phase_failed departure

# a pair that misses its crossings has left antiphase
set found [measure::values [simulate phase_error_stuck]]
near "n stuck low" $found stuck_deg 180.0 0
near "n stuck low clear" $found stuck_failed 0 0

# start of a sine whose swing steps from 0.3 to 1 at 5 ns
set found [measure::values [simulate start_time]]
near "start after the step" $found step_ns 5.2952 0.002
near "settled swing" $found step_swing 1.0 0.001
near "held swing of a unit sine" $found step_held 0.6366 0.002
near "floor just under the held swing" $found below_ns 5.2952 0.002
near "floor just over the held swing" $found above_ns 30.0 0
near "start after a later dip" $found dip_ns 13.2952 0.002
near "step clear" $found step_failed 0 0
near "dip clear" $found dip_failed 0 0
near "dip at the end" $found late_ns 29.5 0.001
near "dip at the end clear" $found late_failed 0 0
refused "swing not a number" [simulate start_time_garbled] start_failed start
refused "no swing vector" [simulate start_time_missing] start_failed start
refused "no floor" [simulate start_time_no_floor] start_failed start
refused "floor below zero" [simulate start_time_bad_floor] start_failed start

# a full peak or a steady oscillation is no start when the held swing stays under the floor
set found [measure::values [simulate start_time_floor]]
near "steady 50 mV sine" $found small_ns 20.0 0
near "held swing of the 50 mV sine" $found small_held 0.03183 0.0002
near "skewed in-phase halves" $found skewed_ns 20.0 0
near "skewed halves peak at full height" $found skewed_peak 1.79 0.01
near "small clear" $found small_failed 0 0
near "skewed clear" $found skewed_failed 0 0

# swings that never settle into half cycles start at the end of the run
set found [measure::values [simulate start_time_flat]]
near "no zero crossing" $found flat_ns 20.0 0
near "in phase" $found common_ns 20.0 0
near "stops after nine half cycles" $found stop_ns 20.0 0
foreach flag {flat_failed common_failed stop_failed} {
    near "$flag clear" $found $flag 0 0
}

# ideal band by successive approximation over made-up tables
set found [measure::values [simulate ideal_band]]
near "nearest above the last kept trial" $found above_code 11 0
near "four trials" $found above_runs 4 0
near "nearest is the last kept trial" $found kept_code 10 0
near "every band fast" $found fast_code 15 0
near "every band fast, four trials" $found fast_runs 4 0
near "every band slow" $found slow_code 0 0
near "every band slow, code 0 run last" $found slow_runs 5 0
foreach flag {above_failed kept_failed fast_failed slow_failed} {
    near "$flag clear" $found $flag 0 0
}
refused "trial without a frequency" [simulate ideal_band_dead] band_failed ideal
refused "trial frequency not a number" [simulate ideal_band_garbled] band_failed ideal

# frequency
set found [measure::values [simulate frequency]]
near "500 MHz" $found fast_mhz 500.0 0.05
near "250 MHz" $found slow_mhz 250.0 0.05
near "500 MHz clear" $found fast_failed 0 0
near "250 MHz clear" $found slow_failed 0 0
near "short window" $found short_failed 1 0

# rising zero crossings of the slowing sine, where its cycle count is a whole m
proc slowing_rise {m} {
    expr {(5e8 - sqrt(25e16 - 2 * 2.5e15 * $m)) / 2.5e15}
}
near "slowing, rises 1 to 9" $found slowing_mhz [expr {8 / ([slowing_rise 9] - [slowing_rise 1]) / 1e6}] 0.05
near "slowing clear" $found slowing_failed 0 0

# tuning and overlap of a made-up band table
set found [measure::values [simulate tuning_range]]
near "ideal band" $found plain_code 7 0
near "least rise on the ideal band" $found plain_rise 20.0 0.001
near "least fall on band 8" $found plain_fall 16.0 0.001
near "least overlap, bands 14 and 15" $found plain_overlap 16.0 0.001
near "control reversed, rise" $found swapped_rise 20.0 0.001
near "control reversed, fall" $found swapped_fall 16.0 0.001
near "control reversed, overlap" $found swapped_overlap 16.0 0.001
near "least rise on band 8" $found other_rise 18.0 0.001
near "least fall on band 6" $found other_fall 16.0 0.001
near "gap between bands 10 and 11" $found gap_overlap -3.3333 0.001
near "tie goes to the lower code" $found tie_code 6 0
near "table clear" $found table_failed 0 0
refused "dead band" [simulate tuning_range_dead] range_failed rise_pct
refused "15 bands" [simulate tuning_range_short] range_failed rise_pct

# phase noise: 1 mV over 10 V/ns, three stages, 480 MHz, 1 MHz offset
set found [measure::values [simulate phase_noise]]
near "known jitter" $found base_dbc -111.782 0.01
near "twice the slope" $found steep_dbc -117.803 0.01
near "known jitter clear" $found base_failed 0 0
near "no slope" $found flat_failed 1 0

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
