# usage: tclsh bench/study/table.tcl ARRANGEMENT ...
source [file join [file dirname [info script]] .. lib measure.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build study]
set corners {ss_n40C_1v62 ss_85C_1v62 tt_27C_1v80 ff_85C_1v98 ff_n40C_1v98}

proc figures {file} {
    if {![file exists $file]} {
        return [dict create]
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [measure::values $text]
}

proc figure {found name {format %.0f}} {
    if {[catch {measure::value $found $name} value]} {
        return "--"
    }
    return [format $format $value]
}

set rows {}
foreach name $argv {
    set slowest ""
    foreach corner $corners {
        set found [figures [file join $out $name $corner study.log]]
        if {![catch {measure::value $found band0_mhz} band0]} {
            if {$slowest eq "" || $band0 < $slowest} {
                set slowest $band0
            }
        }
    }
    foreach corner $corners {
        set folder [file join $out $name $corner]
        set found [figures [file join $folder study.log]]
        set inphase [figures [file join $folder inphase.log]]
        set band [figure $found ideal_band]
        set tuning "--"
        if {$band ne "--"} {
            set tuning "[figure $found band${band}_low_mhz]/[figure $found band${band}_high_mhz]"
        }
        set ratio "--"
        if {$slowest ne "" && ![catch {measure::value $found band0_mhz} band0]} {
            set ratio [format %.2f [expr {$band0 / $slowest}]]
        }
        set power "--"
        if {$corner eq "tt_27C_1v80"} {
            set power [figure $found ring_power_mw %.2f]
        }
        lappend rows [list $name $corner $tuning \
            "[figure $found band0_mhz]/[figure $found band7_mhz]/[figure $found band15_mhz]" $ratio \
            "$band ([figure $found ideal_band_extra])" \
            "[figure $found rise_pct %.1f]/[figure $found fall_pct %.1f]" \
            [figure $found phase_deg %.1f] [figure $inphase inphase_deg %.1f] $power \
            [figure $found stage_ma %.2f] [figure $found through_ua %.0f] [figure $found idle_ring_ua %.2f] [figure $found idle_rest_ua %.1f]]
    }
}

set heads {Arrangement Corner "f at 0.2/1.0 V" "Bands 0/7/15" "Band 0 ratio" "Band (8%)" "Rise/fall %"
    "Phase deg" "In-phase deg" "Ring mW" "Stage mA" "Through uA" "En low, ring uA" "En low, rest uA"}
set widths {}
foreach head $heads {
    lappend widths [string length $head]
}
foreach row $rows {
    set index 0
    foreach cell $row {
        if {[string length $cell] > [lindex $widths $index]} {
            lset widths $index [string length $cell]
        }
        incr index
    }
}
set rule {}
foreach width $widths {
    lappend rule [string repeat = $width]
}
proc line {cells widths} {
    set text {}
    foreach cell $cells width $widths {
        lappend text [format %-${width}s $cell]
    }
    return [string trimright [join $text "  "]]
}
puts [line $rule $widths]
puts [line $heads $widths]
puts [line $rule $widths]
foreach row $rows {
    puts [line $row $widths]
}
puts [line $rule $widths]

set plate [figures [file join $out bank ff_85C_1v98 plate.log]]
puts ""
puts "Lowest bottom plate of an off bank unit, kept cell, band 8, ff_85C_1v98: [figure $plate plate_min_v %.2f] V"
