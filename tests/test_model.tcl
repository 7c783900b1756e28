set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# a number within a relative tolerance of the expected one
proc near {name script expected tolerance} {
    global passed failed
    if {[catch {uplevel 1 $script} result] || ![string is double -strict $result]
            || abs($result - $expected) > $tolerance * abs($expected)} {
        incr failed
        puts "FAIL $name: got {$result}, expected $expected within [expr {100 * $tolerance}]%"
    } else {
        incr passed
    }
}

proc synthetic {card supply points} {
    set measured {}
    foreach point $points {
        lassign $point code control
        lappend measured [list $code $control [fit::law $card $supply $control $code]]
    }
    return $measured
}

# every band at the band controls and band 5 at the fit controls, as the bench takes them
proc bench_points {} {
    global band_controls fit_controls
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code != 5} {
            foreach control $band_controls {
                lappend points [list $code $control]
            }
        }
    }
    foreach control $fit_controls {
        lappend points [list 5 $control]
    }
    return $points
}

# law, known answers: pfet well on, at its knee and off
set card [dict create vt 0.8 knee 0.05 overdrive_half 0.4 base 1.2 step 0.08 lsb_step 0.06 \
    bend -0.0005 tune 0.7 tune_step 0.06]
near "share with the pfet off" {fit::share $card 1.8 1.6} 1.0 1e-6
near "share at the knee" {fit::share $card 1.8 1.0} [expr {0.4 / (0.4 + 0.05 * log(2.0))}] 1e-9
near "share well on" {fit::share $card 1.8 0.2} [expr {0.4 / (0.4 + 0.8)}] 1e-6
near "period of band 0, pfet off" {fit::period $card 1.8 1.6 0} 1.9 1e-6
near "period of band 1, pfet off" {fit::period $card 1.8 1.6 1} [expr {1.9 + 0.06 - 0.0005 + 0.06}] 1e-6
near "period of band 6, pfet off" {fit::period $card 1.8 1.6 6} [expr {1.9 + 6 * 0.08 - 36 * 0.0005 + 6 * 0.06}] 1e-6
near "frequency of band 6, pfet well on" {fit::law $card 1.8 0.2 6} \
    [expr {1e3 / (1.2 + 6 * 0.08 - 36 * 0.0005 + (0.7 + 6 * 0.06) / 3.0)}] 1e-9
near "knee width at 27 C" {fit::knee 27} 0.05173 1e-3
near "knee width at -40 C" {fit::knee -40} 0.04018 1e-3
fails "garbled temperature" {fit::knee warm}

# the fit recovers the card it was made from, the points in either order
foreach {corner supply temperature made} [list \
        typical 1.8 27 [dict create vt 0.9 overdrive_half 0.55 base 1.17 step 0.08 lsb_step 0.066 \
            bend -0.0005 tune 0.68 tune_step 0.058] \
        slow 1.62 -40 [dict create vt 0.62 overdrive_half 0.25 base 1.4 step 0.1 lsb_step 0.08 \
            bend 0.0004 tune 0.9 tune_step 0.07]] {
    dict set made knee [fit::knee $temperature]
    set points [synthetic $made $supply [bench_points]]
    foreach order {forward reversed} {
        if {$order eq "reversed"} {
            set points [lreverse $points]
        }
        set found [fit::fit $supply [fit::knee $temperature] $points]
        near "$corner $order vt" {dict get $found vt} [dict get $made vt] 0.01
        near "$corner $order overdrive_half" {dict get $found overdrive_half} [dict get $made overdrive_half] 0.02
        foreach control {0.2 0.6 1.0} {
            near "$corner $order band 5 at $control V" {fit::law $found $supply $control 5} \
                [fit::law $made $supply $control 5] 2e-4
        }
        check "$corner $order residual" {expr {[fit::residual_pct $found $supply $points] < 0.05}} 1
    }
}

# one point 2% high, which the fit spreads over the others
set made [dict create vt 0.9 knee 0.0517 overdrive_half 0.55 base 1.17 step 0.08 lsb_step 0.066 \
    bend -0.0005 tune 0.68 tune_step 0.058]
set points [synthetic $made 1.8 [bench_points]]
lset points 10 2 [expr {[lindex $points 10 2] * 1.02}]
set residual [fit::residual_pct [fit::fit 1.8 0.0517 $points] 1.8 $points]
check "one point 2% high" {expr {$residual > 1.0 && $residual < 2.0}} 1

# Two bank bits swapped move the band law off its line, which the fit cannot follow.
set swapped {}
foreach point [bench_points] {
    lassign $point code control
    set weight [expr {$code + 2 * (($code >> 1) & 1) - 2 * (($code >> 2) & 1)}]
    set period [fit::period $made 1.8 $control $weight]
    lappend swapped [list $code $control [expr {1e3 / $period}]]
}
set residual [fit::residual_pct [fit::fit 1.8 0.0517 $swapped] 1.8 $swapped]
check "bits swapped" {expr {$residual > 5.0}} 1

# residual of a given law, known answer
set doubled [dict create vt 0.8 knee 0.05 overdrive_half 0.4 base 1.0 step 0.0 lsb_step 0.0 \
    bend 0.0 tune 0.0 tune_step 0.0]
check "residual of a doubled law" {format %.3f [fit::residual_pct $doubled 1.8 {{0 0.2 500.0} {3 1.0 500.0}}]} 100.000

# the fit fails on bad or too few points
set good [synthetic $made 1.8 [bench_points]]
fails "too few points" {fit::fit 1.8 0.05 [lrange $good 0 10]}
fails "one control voltage" {fit::fit 1.8 0.05 [lsearch -all -inline -index 1 $good 0.6]}
fails "garbled frequency" {fit::fit 1.8 0.05 [lreplace $good 3 3 {3 0.6 x}]}
fails "nan frequency" {fit::fit 1.8 0.05 [lreplace $good 3 3 {3 0.6 NaN}]}
fails "negative frequency" {fit::fit 1.8 0.05 [lreplace $good 3 3 {3 0.6 -400.0}]}
fails "code out of range" {fit::fit 1.8 0.05 [lreplace $good 3 3 {16 0.6 400.0}]}
fails "short point" {fit::fit 1.8 0.05 [lreplace $good 3 3 {3 0.6}]}
set beyond [synthetic [dict replace $made vt 1.6 overdrive_half 0.1] 1.8 [bench_points]]
fails "a threshold beyond the pfet's range" {fit::fit 1.8 0.0517 $beyond}

# error against the transistors, worst in either order and either sign
check "error known answer" {format %.3f [fit::error_pct {500.0 490.0 480.0} {500.0 500.0 500.0}]} 4.000
check "error worst first" {format %.3f [fit::error_pct {480.0 490.0 500.0} {500.0 500.0 500.0}]} 4.000
check "error above and below" {format %.3f [fit::error_pct {520.0 485.0} {500.0 500.0}]} 4.000
check "error below and above" {format %.3f [fit::error_pct {485.0 520.0} {500.0 500.0}]} 4.000
check "error of a factor of two" {format %.3f [fit::error_pct {1000.0} {500.0}]} 100.000
check "error of a half" {format %.3f [fit::error_pct {250.0} {500.0}]} 50.000
fails "error without points" {fit::error_pct {} {}}
fails "error lengths differ" {fit::error_pct {500.0 490.0} {500.0}}
fails "error garbled" {fit::error_pct {500.0 abc} {500.0 500.0}}
fails "error dead transistors" {fit::error_pct {500.0} {0.0}}

# clamp from two forced voltages: 0.6 V tap through 6 kohm, 72 uA divider at 1.8 V
set tap [thevenin 1.8 {0.3 0.9} [expr {0.3 / 6e3}] 7.3e-5 [expr {-0.3 / 6e3}] 7.1e-5]
near "clamp ratio" {dict get $tap clamp_ratio} [expr {1.0 / 3.0}] 1e-9
near "clamp resistance" {dict get $tap clamp_resistance} 6e3 1e-9
near "clamp divider" {dict get $tap clamp_divider} 2.5e4 1e-9
set offset [thevenin 1.8 {0.3 0.9} [expr {0.1 / 6e3}] 7.2e-5 [expr {-0.5 / 6e3}] 7.2e-5]
near "clamp ratio, tap low" {dict get $offset clamp_ratio} [expr {0.4 / 1.8}] 1e-9
fails "clamp pushing away" {thevenin 1.8 {0.3 0.9} -5e-5 7.2e-5 5e-5 7.2e-5}
fails "clamp forced voltages swapped" {thevenin 1.8 {0.9 0.3} 5e-5 7.2e-5 -5e-5 7.2e-5}
fails "clamp garbled" {thevenin 1.8 {0.3 0.9} 5e-5 x -5e-5 7.2e-5}
fails "clamp without divider current" {thevenin 1.8 {0.3 0.9} 5e-5 0 -5e-5 0}

# cards: periods in ns here and in s in the model, read back as written
set full [dict merge $made [dict create start_ns 3.2 supply_current 1.9e-3 clamp_ratio 0.333 \
    clamp_resistance 6.1e3 clamp_divider 2.5e4]]
check "model line" {string match ".model vco_card ninring_vco vt=9.000000e-01 knee=5.170000e-02 overdrive_half=5.500000e-01 base=1.170000e-09 *" \
    [card::model_line $full]} 1
check "model line, base in s" {regexp { base=1\.170000e-09 } [card::model_line $full]} 1
set dir [file join $root build model test]
file mkdir $dir
set path [file join $dir card.va]
set handle [open $path w]
puts -nonewline $handle [card::text $full tt_27C_1v80]
close $handle
set back [card::read $path]
foreach name {vt base bend start_ns clamp_divider} {
    near "card read back, $name" {dict get $back $name} [dict get $full $name] 1e-6
}
check "card first line" {string match "// generated by bench/model.tcl*" [lindex [split [card::text $full tt] "\n"] 0]} 1
fails "card without a value" {card::text [dict remove $full tune] tt}
fails "card file missing" {card::read [file join $dir missing.va]}
set handle [open $path a]
puts $handle "parameter real vt = fast;"
close $handle
fails "card file garbled" {card::read $path}

# frequency and current of a run, parsed from a log
set log {
frequency_0 = 4.800000000e+08
current_0 = -1.9e-03
frequency_1 = 4.7e+08
Error: frequency: d has no two whole periods between 8e-09 and 2.8e-08 s
 meas tran current_1 avg i(vdd) from=8n to=28n failed!
}
set found [measure::values $log]
near "frequency of a run" {expr {[measure::value $found frequency_0] / 1e6}} 480.0 1e-9
fails "failed current" {measure::value $found current_1}
fails "missing run" {measure::value $found frequency_2}
check "log with an error line" {expr {[measure::log_problem $log] ne ""}} 1

# The compiled model against its law. Code 6 has bits 1 and 2 set and code 9 bits 0 and 3,
# so a wrong bit order or weight shows too.
set osdi [file join $root build model ninring_vco.osdi]
set vdd 1.8
set half 0.9
set runs {{6 0.2} {6 1.0} {9 0.6} {0 1.3}}
if {![file exists $osdi]} {
    incr failed
    puts "FAIL compiled model: $osdi is missing; run make model"
} elseif {[catch {model_runs test [card::model_line $full] $runs} modelled]} {
    incr failed
    puts "FAIL compiled model: $modelled"
} else {
    foreach run $runs frequency $modelled {
        lassign $run code control
        near "model at code $code and $control V" {set frequency} [fit::law $full 1.8 $control $code] 5e-4
    }
}

# the same model with a 1 ns maximum step
if {[catch {
    set fine [model_runs fine [card::model_line $full] {{6 0.6}} 60n "0 20p"]
    set coarse [model_runs coarse [card::model_line $full] {{6 0.6}} 60n "0 1n"]
} message]} {
    incr failed
    puts "FAIL model step: $message"
} else {
    check "1 ns maximum step within 0.5%" {expr {[fit::error_pct $coarse $fine] < 0.5}} 1
}

# enable delay, supply current and clamp of the compiled model: en at 0.55 ns, cal from
# 15 ns, and vctrl from 0 V through as much resistance as the clamp's
set text [string map {"vcal cal 0 0" "vcal cal 0 pwl(0 0 15n 0 15.1n 1.8)"
    "rcontrol control_source vctrl 50" "rcontrol control_source vctrl 6.1k"
    "control=0.6" "control=0"} [model_deck "ninring model pins" [card::model_line $full]]]
append text {
.control
pre_osdi @OSDI@
set num_threads=1
tran 20p 30n
meas tran first_rise when v(clk_out)=0.9 rise=1
meas tran idle avg i(vdd) from=0.1n to=0.4n
meas tran running avg i(vdd) from=5n to=15n
meas tran calibrating avg i(vdd) from=20n to=30n
meas tran free find v(vctrl) at=14n
meas tran pulled find v(vctrl) at=30n
.endc
.end
}
if {[catch {simulate pins [string map [list @OSDI@ $osdi] $text]} found]} {
    incr failed
    puts "FAIL model pins: $found"
} else {
    set quarter [expr {0.25e3 / [fit::law $full 1.8 0.0 0]}]
    near "first rise after the enable delay" {measure::value $found first_rise} \
        [expr {0.55e-9 + 3.2e-9 + $quarter * 1e-9}] 0.02
    check "no current with en and cal low" {expr {abs([measure::value $found idle]) < 1e-9}} 1
    near "running current" {expr {-[measure::value $found running]}} 1.9e-3 1e-3
    near "running current and divider" {expr {-[measure::value $found calibrating]}} [expr {1.9e-3 + 1.8 / 2.5e4}] 1e-3
    check "vctrl free with cal low" {expr {abs([measure::value $found free]) < 1e-6}} 1
    near "vctrl pulled through the clamp" {measure::value $found pulled} [expr {0.333 * 1.8 / 2.0}] 1e-3
}

# closed loop through the model: one run's outcome from its log
source [file join $root bench model_sweep.tcl]
set log {
t_done = 2.45e-06
t_first = 2.56e-06
t_last = 2.693333333e-06
supply_current = -1.9e-03
high_share = 0.48
cal_fall = 2.452e-06
level_b0 = 1.79
level_b1 = 0.01
level_b2 = 1.8
level_b3 = 0.0
level_fail = 0.0
vctrl_after = 0.6
vctrl_release = 0.599
}
set run [outcome [measure::values $log]]
check "landed code, bits 0 and 2" {dict get $run landed_code} 5
near "done after release" {dict get $run done_us} 1.95 1e-9
near "frequency over 64 periods" {dict get $run freq_mhz} 480.0 1e-6
near "power" {dict get $run power_mw} 3.42 1e-9
near "duty" {dict get $run duty_pct} 48.0 1e-9
near "calibration ends" {dict get $run cal_us} 1.952 1e-9
fails "search raised fail" {outcome [measure::values [string map {"level_fail = 0.0" "level_fail = 1.8"} $log]]}
fails "bit between levels" {outcome [measure::values [string map {"level_b1 = 0.01" "level_b1 = 0.9"} $log]]}
fails "done never rose" {outcome [measure::values [string map {"t_done = 2.45e-06" ""} $log]]}
fails "edges swapped" {outcome [measure::values [string map {"t_first = 2.56e-06" "t_first = 2.8e-06"} $log]]}
fails "garbled duty" {outcome [measure::values [string map {"high_share = 0.48" "high_share = x"} $log]]}

# sweep cards: each band in turn put at the target at the clamp's voltage
foreach band {0 7 15} {
    set moved [centred $full $band]
    near "band $band centred" {fit::law $moved 1.8 [expr {0.333 * 1.8}] $band} 480.0 1e-9
    check "band $band centred is ideal" {ideal_code $moved 1.8} $band
}
set table [file join $dir sweep.tsv]
set handle [open $table w]
puts $handle [join {tt_27C_1v80 nominal 5 5 0 1.951 469.1 met} "\t"]
close $handle
report [file join $dir sweep.rst] [list $table]
set handle [open [file join $dir sweep.rst]]
set text [read $handle]
close $handle
check "sweep report first line" {string match ".. generated by bench/model_sweep.tcl*" $text} 1
check "sweep report row" {regexp {tt_27C_1v80 +nominal +5 +5 +0 +1\.951 +469\.1 +met} $text} 1
fails "sweep report without its table" {report [file join $dir sweep.rst] [list [file join $dir missing.tsv]]}

finish
