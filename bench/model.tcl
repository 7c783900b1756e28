source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib closed_loop.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]
source [file join [file dirname [info script]] .. model card.tcl]

set target_mhz 480.0
set band_controls {0.2 0.6 1.0}
set fit_controls {0.15 0.3 0.45 0.75 0.9 1.05}

proc simulate {name text} {
    global dir
    return [measure::run_deck $dir $name $text]
}

proc label {control} {
    return [string map {. v} [format %.2f $control]]
}

# One run a point of {code control}, each timed over the whole periods of clk_out from
# 8 ns to the end of the run. The deck's own lines run before the first point.
proc sweep {name text points {length 28n} {options ""}} {
    global half
    set index 0
    foreach point $points {
        lassign $point code control
        append text [measure::band_bits $code]
        append text "alterparam control=$control\nreset\ntran 20p $length $options\n"
        append text "let d = v(clk_out) - $half\nlet from = 8n\nlet until = $length\n"
        append text ".include \"[file join $::root bench lib frequency.ngspice]\"\n"
        append text "let frequency_$index = frequency\nprint frequency_$index\n"
        append text "meas tran current_$index avg i(vdd) from=8n to=$length\n"
        incr index
    }
    append text ".endc\n.end\n"

    set found [simulate $name $text]
    set frequencies {}
    set currents {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend frequencies [expr {[measure::value $found frequency_$index] / 1e6}]
        lappend currents [expr {-[measure::value $found current_$index]}]
    }
    return [list $frequencies $currents]
}

# the analog top on transistors, vctrl driven and the clamp off
proc transistor_deck {title} {
    global header netlist root
    set text "$title\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n"
    # the drawn ring comes with the cells' netlist
    append text ".include \"[file join $root spice vco.spice]\"\n"
    append text {
.param bit0=0 bit1=0 bit2=0 bit3=0 control=0.6 enable_time=0.5n
}
    append text [closed_loop::loads]
    append text {
* inputs through 50 ohm, clamp off
vcontrol control_source 0 {control}
rcontrol control_source vctrl 50
vcal cal_source 0 0
rcal cal_source cal 50
ven en_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1e-10} {vdd})
ren en_source en_pad 50
}
    append text [measure::band_sources]
    append text "\nxvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco\n"
    return $text
}

proc transistor_runs {name points} {
    set text [transistor_deck "ninring transistor runs for the model"]
    append text ".control\nset num_threads=1\nsave v(clk_out) i(vdd)\n"
    return [sweep $name $text $points]
}

# the compiled model in the same setting, measured the same way
proc model_deck {title card} {
    global vdd
    set text "$title\n.param vdd=$vdd\n"
    append text {.param bit0=0 bit1=0 bit2=0 bit3=0 control=0.6
vdd vdd 0 {vdd}
vcontrol control_source 0 {control}
rcontrol control_source vctrl 50
vcal cal 0 0
ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_source en 50
cload clk_out 0 10f
cdivload clk_div4 0 5f
}
    append text [measure::band_sources]
    append text "nvco vctrl en cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 vco_card\n$card\n"
    return $text
}

proc model_runs {name card points {length 28n} {options ""}} {
    global osdi
    set text [model_deck "ninring Verilog-A model runs" $card]
    append text ".control\npre_osdi $osdi\nset num_threads=1\nsave v(clk_out) i(vdd)\n"
    return [lindex [sweep $name $text $points $length $options] 0]
}

# Start-up as the startup bench times it: band 8, a third of the supply, en at 2 ns, the
# latest of the three stages to reach its settled differential swing.
proc start_time {} {
    global root
    set text [transistor_deck "ninring start-up for the model"]
    set library [file join $root bench lib start_time.ngspice]
    append text [string map [list @LIBRARY@ $library @MIDDLE@ [expr {$::vdd / 3.0}]] {
.control
set num_threads=1
save v(en_pad) v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3)
alterparam bit3=1
alterparam control=@MIDDLE@
alterparam enable_time=2n
reset
tran 10p 42n
let supply = @vdd[dc]
let threshold = supply/2
meas tran enable when v(en_pad)=$&threshold rise=1
let until = 42n
let least_swing = supply/4
let latest = 0
let failures = 0
foreach stage 1 2 3
  let d = v(xvco.p$stage) - v(xvco.n$stage)
  let from = enable
  .include "@LIBRARY@"
  let failures = failures + start_failed
  if start > latest
    let latest = start
  end
end
if failures = 0 and latest < until
  let start_ns = (latest - enable)*1e9
  print start_ns
end
.endc
.end
}]
    return [measure::value [simulate start $text] start_ns]
}

# Thevenin equivalent of the clamp with cal high, from two forced control voltages 50 mV
# either side of its tap, because the gate's resistance changes with the voltage across it
proc clamp {} {
    global header netlist vdd
    set low [expr {$vdd / 3.0 - 0.05}]
    set high [expr {$vdd / 3.0 + 0.05}]
    set text "ninring clamp for the model\n.include \"$header\"\n.include \"$netlist\"\n"
    append text [string map [list @LOW@ $low @HIGH@ $high] {
vdd vdd 0 {vdd}
vcal cal 0 {vdd}
vforce vctrl 0 @LOW@
xclamp cal vctrl vdd 0 ninring_clamp
.control
set num_threads=1
op
let into_low = i(vforce)
let supply_low = -i(vdd)
print into_low supply_low
alter vforce dc = @HIGH@
op
let into_high = i(vforce)
let supply_high = -i(vdd)
print into_high supply_high
.endc
.end
}]
    set found [simulate clamp $text]
    set currents {}
    foreach name {into_low supply_low into_high supply_high} {
        lappend currents [measure::value $found $name]
    }
    return [thevenin $vdd [list $low $high] {*}$currents]
}

# Tap voltage as a share of the supply, resistance and divider resistance, from the current
# into vctrl and from the supply at two forced voltages
proc thevenin {supply forced into_low supply_low into_high supply_high} {
    lassign $forced low high
    foreach value [list $supply $low $high $into_low $supply_low $into_high $supply_high] {
        fit::check_number $value "clamp figure"
    }
    if {$high <= $low || $into_low <= $into_high} {
        error "the clamp does not pull vctrl toward its tap ($into_low A at $low V, $into_high A at $high V)"
    }
    set resistance [expr {($high - $low) / ($into_low - $into_high)}]
    set tap [expr {$low + $into_low * $resistance}]
    set current [expr {$supply_low + ($tap - $low) / ($high - $low) * ($supply_high - $supply_low)}]
    if {$current <= 0} {
        error "the clamp divider draws no current ($current A)"
    }
    return [dict create clamp_ratio [expr {$tap / $supply}] clamp_resistance $resistance \
        clamp_divider [expr {$supply / $current}]]
}

proc main {} {
    global root header netlist dir vdd temperature osdi half target_mhz
    global band_controls fit_controls

    set root [pwd]
    lassign [measure::settings {HEADER NETLIST DIR VDD TEMP CORNER}] header netlist dir vdd temperature corner
    set osdi [file join $root build model ninring_vco.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing; run make model first"
    }
    set half [expr {$vdd / 2.0}]
    set middle [expr {$vdd / 3.0}]

    # every band at the band controls
    set points {}
    for {set code 0} {$code < 16} {incr code} {
        foreach control $band_controls {
            lappend points [list $code $control]
        }
    }
    lassign [transistor_runs bands $points] frequencies currents
    set measured [dict create]
    set current [dict create]
    foreach point $points frequency $frequencies supply $currents {
        dict set measured $point $frequency
        dict set current $point $supply
    }

    # band nearest the target at mid-scale, walked from the nearest at 0.6 V
    set bands [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set bands $code [dict get $measured [list $code 0.6]]
    }
    if {[label $middle] eq [label 0.6]} {
        set middle 0.6
    } else {
        set start [measure::ideal_code $bands $target_mhz]
        set bands [dict create]
        set codes {}
        foreach code [list [expr {$start - 1}] $start [expr {$start + 1}]] {
            if {$code >= 0 && $code <= 15} {
                lappend codes $code
            }
        }
        for {set round 0} {$round < 16 && [llength $codes] > 0} {incr round} {
            set walk {}
            foreach code $codes {
                lappend walk [list $code $middle]
            }
            lassign [transistor_runs walk_$round $walk] frequencies currents
            foreach point $walk frequency $frequencies supply $currents {
                dict set bands [lindex $point 0] $frequency
                dict set measured $point $frequency
                dict set current $point $supply
            }
            set codes [measure::next_codes $bands $target_mhz]
        }
        if {[llength $codes] > 0} {
            error "the band walk did not settle"
        }
    }
    set chosen [measure::ideal_code $bands $target_mhz]

    # chosen band at the fit controls
    set points {}
    foreach control $fit_controls {
        lappend points [list $chosen $control]
    }
    lassign [transistor_runs sweep $points] frequencies
    foreach point $points frequency $frequencies {
        dict set measured $point $frequency
    }

    # The chosen band's check points are left out of the fit, so the agreement is a prediction.
    set check_controls [lsort -real -unique [concat $band_controls $middle]]
    set fit_points {}
    dict for {point frequency} $measured {
        lassign $point code control
        if {$code == $chosen && [lsearch -exact $fit_controls $control] < 0} {
            continue
        }
        lappend fit_points [list $code $control $frequency]
    }
    set card [fit::fit $vdd [fit::knee $temperature] $fit_points]
    set residual [fit::residual_pct $card $vdd $fit_points]

    # start, supply current and clamp
    dict set card start_ns [start_time]
    dict set card supply_current [dict get $current [list $chosen $middle]]
    set card [dict merge $card [clamp]]

    set handle [open [file join $dir card.va] w]
    puts -nonewline $handle [card::text $card $corner]
    close $handle

    # model against transistors at the check points
    set points {}
    set transistors {}
    foreach control $check_controls {
        lappend points [list $chosen $control]
        lappend transistors [dict get $measured [list $chosen $control]]
    }
    set line [card::model_line $card]
    set modelled [model_runs model $line $points]
    set error [fit::error_pct $modelled $transistors]

    # the same model with a 1 ns maximum step
    set fine [model_runs fine_step $line [list [list $chosen $middle]] 60n "0 20p"]
    set coarse [model_runs coarse_step $line [list [list $chosen $middle]] 60n "0 1n"]
    set step_error [fit::error_pct $coarse $fine]

    set figures {}
    lappend figures "chosen_code = $chosen"
    foreach code [lsort -integer [dict keys $bands]] {
        lappend figures [format "band%d_mhz = %.3f" $code [dict get $bands $code]]
    }
    foreach name {vt overdrive_half} unit {v v} {
        lappend figures [format "%s_%s = %.4f" $name $unit [dict get $card $name]]
    }
    foreach name {base step lsb_step bend tune tune_step} {
        lappend figures [format "%s_ns = %.5f" $name [dict get $card $name]]
    }
    lappend figures [format "start_ns = %.3f" [dict get $card start_ns]]
    lappend figures [format "supply_current_ma = %.4f" [expr {1e3 * [dict get $card supply_current]}]]
    lappend figures [format "clamp_ratio = %.4f" [dict get $card clamp_ratio]]
    lappend figures [format "clamp_kohm = %.3f" [expr {1e-3 * [dict get $card clamp_resistance]}]]
    lappend figures [format "clamp_divider_kohm = %.3f" [expr {1e-3 * [dict get $card clamp_divider]}]]
    lappend figures [format "fit_residual_pct = %.3f" $residual]
    foreach control $check_controls theirs $transistors ours $modelled {
        lappend figures [format "transistor_%s_mhz = %.3f" [label $control] $theirs]
        lappend figures [format "model_%s_mhz = %.3f" [label $control] $ours]
    }
    lappend figures [format "error_pct = %.3f" $error]
    lappend figures [format "step_error_pct = %.4f" $step_error]
    return $figures
}

measure::script model main
