source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib closed_loop.tcl]
source [file join [file dirname [info script]] .. model card.tcl]

proc simulate {name text} {
    global dir
    return [measure::run_deck $dir $name $text]
}

proc files {} {
    global header netlist cosim
    return [dict create header $header netlist $netlist cosim $cosim]
}

proc transistor_vco {} {
    return ".include \"[file join $::root spice vco.spice]\"\nxvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco"
}

proc model_vco {card} {
    return "nvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 vco_card\n$card"
}

# Whole search through the model; a sweep may delay the reference and give the supply as a waveform.
# It keeps ngspice's trtol of 1, because at trtol 2 half the runs of ff stopped with a time step too
# small at a reference edge.
proc model_loop {name card {reference_delay 5n} {supply "{vdd}"}} {
    global vdd
    set options [dict create osdi [file join $::root build model ninring_vco.osdi] \
        reference_delay $reference_delay supply $supply]
    set text [closed_loop::deck "ninring closed-loop calibration through the model" [files] \
        [model_vco $card] 2.8u $options]
    append text [closed_loop::measures $vdd]
    append text ".endc\n.end\n"
    return [simulate $name $text]
}

# the transistors up to reset release, where the clamp has held vctrl since time zero
proc transistor_release {} {
    set length [expr {$closed_loop::release_s + 2e-9}]
    set text [closed_loop::deck "ninring transistors to reset release" [files] [transistor_vco] $length]
    append text ".endc\n.end\n"
    return [measure::value [simulate transistor_release $text] vctrl_release]
}

proc outcome {found} {
    return [closed_loop::outcome $found $::vdd]
}

# cosimulation library, compiled model and the deck's settings
proc setup {} {
    global root header netlist dir vdd cosim
    set root [pwd]
    lassign [measure::settings {HEADER NETLIST DIR VDD CORNER}] header netlist dir vdd corner
    set cosim [file join $root build cosim ninring_search.so]
    foreach needed [list $cosim [file join $root build model ninring_vco.osdi]] {
        if {![file exists $needed]} {
            error "$needed is missing; run make cosim model first"
        }
    }
    return $corner
}

proc main {} {
    global root
    set corner [setup]
    set card [card::read [file join $root model cards $corner.va]]
    set run [outcome [model_loop model_loop [card::model_line $card]]]
    set transistor_release [transistor_release]

    set figures {}
    lappend figures "landed_code = [dict get $run landed_code]"
    foreach {name digits} {freq_mhz 3 done_us 4 cal_us 4 power_mw 4 vctrl_after_v 4} {
        lappend figures [format "%s = %.*f" $name $digits [dict get $run $name]]
    }
    set model_release [dict get $run vctrl_release_v]
    lappend figures [format "model_vctrl_release_v = %.4f" $model_release]
    lappend figures [format "transistor_vctrl_release_v = %.4f" $transistor_release]
    lappend figures [format "vctrl_release_error_mv = %.2f" [expr {1e3 * abs($model_release - $transistor_release)}]]
    return $figures
}

measure::script model_loop main
