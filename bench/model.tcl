source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]

set target_mhz 480.0
set fit_controls {0.15 0.3 0.45 0.75 0.9 1.05}

proc simulate {name text} {
    global dir
    return [measure::run_deck $dir $name $text]
}


# frequency from the rises of one run, in MHz
proc frequency {found index periods} {
    set first [measure::value $found first_$index]
    set last [measure::value $found last_$index]
    if {$last <= $first} {
        error "run $index has no whole period ($first to $last s)"
    }
    return [expr {$periods / ($last - $first) / 1e6}]
}

# One run a point of {code control}, each timed over periods rises of signal through level
# from 10 ns. The after lines follow each tran, ahead of its measures.
proc sweep {name text points signal level periods {after ""}} {
    set index 0
    foreach point $points {
        lassign $point code control
        append text [measure::band_bits $code]
        append text "alterparam control=$control\nreset\ntran 20p 40n\n$after"
        append text "meas tran first_$index when $signal=$level rise=1 td=10n\n"
        append text "meas tran last_$index when $signal=$level rise=[expr {$periods + 1}] td=10n\n"
        incr index
    }
    append text ".endc\n.end\n"

    set found [simulate $name $text]
    set frequencies {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend frequencies [frequency $found $index $periods]
    }
    return $frequencies
}

# Transistor runs with the clamp off and vctrl driven. Each run is counted over an even
# number of periods, because the prescaler's load makes alternate periods differ.
proc transistor_runs {name points periods} {
    global header netlist root vdd half
    set text "ninring transistor runs for the model\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n"
    # the drawn ring comes with the cells' netlist
    append text ".include \"[file join $root spice vco.spice]\"\n"
    append text {
.param bit0=0 bit1=0 bit2=0 bit3=0 control=0.6
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* loop filter stand-in and output loads
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1

* inputs through 50 ohm, clamp off
vcontrol control_source 0 {control}
rcontrol control_source vctrl 50
vcal cal_source 0 0
rcal cal_source cal 50
ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_source en_pad 50
}
    append text [measure::band_sources]
    append text {

xvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco

.control
set num_threads=1
save v(clk_out)
}
    return [sweep $name $text $points v(clk_out) $half $periods]
}

proc model_card {params code step} {
    dict with params {}
    return [format ".model ring ninring_vco f_off=%.6e gain=%.6e vt=%.6f gain_low=%.6e v_low=%.6f slope=%.6f band_ref=%d band_step=%.6f" \
        [expr {$f_off * 1e6}] [expr {$gain * 1e6}] $vt [expr {$gain_low * 1e6}] $v_low $slope $code $step]
}

# the compiled model in the same setting, measured from its own outputs
proc model_runs {name card code controls} {
    global osdi vdd
    set text "ninring Verilog-A model runs\n.param vdd=$vdd\n"
    append text {.param bit0=0 bit1=0 bit2=0 bit3=0 control=0.6
vdd vdd 0 {vdd}
vcontrol control_source 0 {control}
rcontrol control_source vctrl 50
}
    append text [measure::band_sources]
    append text "nvco vctrl b0 b1 b2 b3 outp outn vdd 0 ring\n$card\n"
    append text ".control\npre_osdi $osdi\nset num_threads=1\nsave v(outp) v(outn)\n"
    set points {}
    foreach control $controls {
        lappend points [list $code $control]
    }
    return [sweep $name $text $points diff 0 4 "let diff = v(outp) - v(outn)\n"]
}

proc label {control} {
    return [string map {. v} [format %.2f $control]]
}

proc main {} {
    global root header netlist dir vdd temperature osdi half middle check_controls
    global target_mhz fit_controls

    set root [pwd]
    lassign [measure::settings {HEADER NETLIST DIR VDD TEMP}] header netlist dir vdd temperature
    set osdi [file join $root build model ninring_vco.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing; run make model first"
    }
    set half [expr {$vdd / 2.0}]
    set middle [expr {$vdd / 3.0}]

    # The specification checks at 0.6 V and the plan at a third of the supply, which
    # differ away from 1.8 V, so both are compared there.
    set check_controls [list 0.2 $middle 1.0]
    if {[label $middle] ne [label 0.6]} {
        set check_controls [list 0.2 $middle 0.6 1.0]
    }

    # band nearest the target at mid-scale, two periods a run
    set bands [dict create]
    set codes {4 8}
    for {set round 0} {$round < 16 && [llength $codes] > 0} {incr round} {
        set points {}
        foreach code $codes {
            lappend points [list $code $middle]
        }
        foreach code $codes frequency [transistor_runs bands_$round $points 2] {
            dict set bands $code $frequency
        }
        if {$round == 0} {
            set guess [fit::first_code [dict keys $bands] [dict values $bands] $target_mhz]
            set codes {}
            foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
                if {$code >= 0 && $code <= 15 && ![dict exists $bands $code]} {
                    lappend codes $code
                }
            }
        } else {
            set codes [measure::next_codes $bands $target_mhz]
        }
    }
    if {[llength $codes] > 0} {
        error "the band walk did not settle"
    }
    set chosen [measure::ideal_code $bands $target_mhz]
    set step [fit::band_step [dict keys $bands] [dict values $bands]]

    # fit and check points of the chosen band in one deck
    set points {}
    foreach control [concat $fit_controls $check_controls] {
        lappend points [list $chosen $control]
    }
    set sweep [transistor_runs sweep $points 4]
    set fit_count [llength $fit_controls]
    set fit_frequencies [lrange $sweep 0 [expr {$fit_count - 1}]]
    set check_frequencies [lrange $sweep $fit_count end]

    set params [fit::tuning $vdd [fit::knee $temperature] $fit_controls $fit_frequencies]
    set residual [fit::residual_pct $params $vdd $fit_controls $fit_frequencies]
    set card [model_card $params $chosen $step]
    set handle [open [file join $dir ninring_vco.model] w]
    puts $handle $card
    close $handle

    set modelled [model_runs model $card $chosen $check_controls]
    set error [fit::error_pct $modelled $check_frequencies]

    set figures {}
    lappend figures "chosen_code = $chosen"
    foreach code [lsort -integer [dict keys $bands]] {
        lappend figures [format "band%d_mhz = %.3f" $code [dict get $bands $code]]
    }
    lappend figures [format "band_step = %.5f" $step]
    foreach control $fit_controls frequency $fit_frequencies {
        lappend figures [format "fit_%s_mhz = %.3f" [label $control] $frequency]
    }
    lappend figures [format "f_off_mhz = %.3f" [dict get $params f_off]]
    lappend figures [format "gain_mhz_per_v = %.3f" [dict get $params gain]]
    lappend figures [format "vt_v = %.4f" [dict get $params vt]]
    lappend figures [format "gain_low_mhz_per_v = %.3f" [dict get $params gain_low]]
    lappend figures [format "v_low_v = %.4f" [dict get $params v_low]]
    lappend figures [format "slope_v = %.4f" [dict get $params slope]]
    lappend figures [format "fit_residual_pct = %.3f" $residual]
    foreach control $check_controls theirs $check_frequencies ours $modelled {
        lappend figures [format "transistor_%s_mhz = %.3f" [label $control] $theirs]
        lappend figures [format "model_%s_mhz = %.3f" [label $control] $ours]
    }
    lappend figures [format "error_pct = %.3f" $error]
    return $figures
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {main} figures]} {
        puts stderr "model: $figures"
        exit 1
    }
    puts [join $figures "\n"]
}
