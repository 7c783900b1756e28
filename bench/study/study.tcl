# usage: tclsh bench/study/study.tcl ?-quick? ?-set NAME=VALUE ...? ?ARRANGEMENT ...?
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib corner_header.tcl]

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
    set handle [open [file join $study $name]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match {.lib *sky130.lib.spice*} $line]} {
            set line ".include header.spice"
        } elseif {$cell ne "" && [string match {.include "$ROOT/spice/delay_cell.spice"} $line]} {
            set line ".include [file join $study $cell]"
            dict for {parameter value} $overrides {
                append line "\n.param $parameter=$value"
            }
        } elseif {[string match {.temp *} $line]} {
            set line ".temp $temperature"
        } elseif {[string match {.param vdd=*} $line]} {
            set line ".param vdd=$supply"
        } else {
            dict for {variable value} $options {
                if {[string match "let $variable = *" $line]} {
                    set line "let $variable = $value"
                }
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# two ngspice runs at a time, each in its own folder
set queue {}
set running 0
set failed 0
proc start {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue folder deck]
        set pipe [open "|sh -c {cd $folder && exec ngspice -b $deck > [file rootname $deck].log 2>&1}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $folder $deck]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}
proc finish {pipe folder deck} {
    global running
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        puts stderr "study: ngspice failed in $folder/$deck"
        incr ::failed
    }
    incr running -1
    start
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

foreach name $chosen {
    if {![dict exists $arrangements $name]} {
        puts stderr "study: no arrangement $name"
        exit 2
    }
    lassign [dict get $arrangements $name] cell overrides
    set overrides [dict merge $overrides $sizing]
    foreach {corner devices passives temperature supply} $corners {
        set folder [file join $out $name $corner]
        file mkdir $folder
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa"
        close $handle
        set handle [open [file join $folder header.spice] w]
        puts -nonewline $handle [corner_header $kit $devices $passives]
        close $handle
        set handle [open [file join $folder study.sp] w]
        puts $handle [deck ring_study.sp $cell $overrides $temperature $supply \
            [list quick $quick allowance $allowance]]
        close $handle
        lappend queue $folder study.sp
    }
}
set ::env(ROOT) $root
start
if {$running > 0} {
    vwait done
}

# in-phase starts on the band each corner lands on
if {!$quick} {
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
            set handle [open [file join $folder inphase.sp] w]
            puts $handle [deck ring_inphase.sp $cell $overrides $temperature $supply \
                [list code [expr {int($band)}]]]
            close $handle
            lappend queue $folder inphase.sp
        }
    }
    start
    if {$running > 0} {
        vwait done
    }
}

# lowest bottom plate of an off bank unit, kept cell, fast and hot
if {!$quick} {
    set folder [file join $out bank ff_85C_1v98]
    file mkdir $folder
    foreach file {.spiceinit header.spice} {
        file copy -force [file join $out [lindex $chosen 0] ff_85C_1v98 $file] $folder
    }
    set handle [open [file join $folder plate.sp] w]
    puts $handle [deck bank_plate.sp {} {} 85 1.98 {}]
    close $handle
    lappend queue $folder plate.sp
    start
    if {$running > 0} {
        vwait done
    }
}

exec tclsh [file join $study table.tcl] {*}$chosen >@ stdout 2>@ stderr
if {$failed > 0} {
    puts stderr "study: $failed runs failed"
    exit 1
}
