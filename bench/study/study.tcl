# usage: tclsh bench/study/study.tcl ?-quick? ?-set NAME=VALUE ...? ?ARRANGEMENT ...?
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib runs.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set study [file join $root bench study]
set out [file join $root build study]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set jobs 2

# name, devices, passives, temperature, supply
set corners {
    ss_n40C_1v62 ss high -40 1.62
    ss_85C_1v62 ss high 85 1.62
    tt_27C_1v80 tt typical 27 1.80
    ff_85C_1v98 ff low 85 1.98
    ff_n40C_1v98 ff low -40 1.98
}

# arrangement, cell file, sizing overrides
set arrangements {
    first {cell_first.spice {}}
    lvt {cell_lvt.spice {}}
    wide {cell_wide.spice {}}
    series {cell_series.spice {}}
}

# 0.08 of the 273 fF that a ring node carries at mid code (band law at tt: 13.5 fF units, x = 0.079)
set allowance 21.8e-15

# the deck with its corner, cell and options in place
proc deck {name cell overrides temperature supply options} {
    global study
    return [runs::deck [file join $study $name] $temperature $supply [list study_line $cell $overrides $options]]
}

proc study_line {cell overrides options line} {
    global study
    if {$cell ne "" && [string match {.include "$ROOT/spice/delay_cell.spice"} $line]} {
        set line ".include [file join $study $cell]"
        dict for {parameter value} $overrides {
            append line "\n.param $parameter=$value"
        }
        return $line
    }
    dict for {variable value} $options {
        if {[string match "let $variable = *" $line]} {
            return "let $variable = $value"
        }
    }
    return $line
}

set quick 0
set sizing {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    if {$option eq "-quick"} {
        set quick 1
    } elseif {$option eq "-set"} {
        set argv [lassign $argv setting]
        if {![regexp {^(\w+)=(\S+)$} $setting -> parameter value]} {
            puts stderr "study: -set wants NAME=VALUE, not $setting"
            exit 2
        }
        dict set sizing $parameter $value
    } else {
        puts stderr "study: unknown option $option"
        exit 2
    }
}
set chosen $argv
if {[llength $chosen] == 0} {
    set chosen [dict keys $arrangements]
}

set queue {}
foreach name $chosen {
    if {![dict exists $arrangements $name]} {
        puts stderr "study: no arrangement $name"
        exit 2
    }
    lassign [dict get $arrangements $name] cell overrides
    set overrides [dict merge $overrides $sizing]
    foreach {corner devices passives temperature supply} $corners {
        set folder [file join $out $name $corner]
        runs::folder $folder $kit $devices $passives
        runs::write [file join $folder study.sp] "[deck ring_study.sp $cell $overrides $temperature $supply \
            [list quick $quick allowance $allowance]]\n"
        lappend queue $folder study.sp
    }
}
set ::env(ROOT) $root
set failed [runs::run study $jobs $queue ""]

# in-phase starts on the band each corner lands on
if {!$quick} {
    set queue {}
    foreach name $chosen {
        lassign [dict get $arrangements $name] cell overrides
        set overrides [dict merge $overrides $sizing]
        foreach {corner devices passives temperature supply} $corners {
            set folder [file join $out $name $corner]
            set found [measure::values [read [set handle [open [file join $folder study.log]]]]]
            close $handle
            if {[catch {measure::value $found ideal_band} band]} {
                puts stderr "study: $name $corner: $band"
                incr failed
                continue
            }
            runs::write [file join $folder inphase.sp] "[deck ring_inphase.sp $cell $overrides $temperature \
                $supply [list code [expr {int($band)}]]]\n"
            lappend queue $folder inphase.sp
        }
    }
    incr failed [runs::run study $jobs $queue ""]
}

# lowest bottom plate of an off bank unit, kept cell, fast and hot
if {!$quick} {
    set folder [file join $out bank ff_85C_1v98]
    file mkdir $folder
    foreach file {.spiceinit header.spice} {
        file copy -force [file join $out [lindex $chosen 0] ff_85C_1v98 $file] $folder
    }
    runs::write [file join $folder plate.sp] "[deck bank_plate.sp {} {} 85 1.98 {}]\n"
    incr failed [runs::run study $jobs [list $folder plate.sp] ""]
}

exec tclsh [file join $study table.tcl] {*}$chosen >@ stdout 2>@ stderr
if {$failed > 0} {
    puts stderr "study: $failed runs failed"
    exit 1
}
