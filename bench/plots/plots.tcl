# usage: tclsh bench/plots/plots.tcl ?-jobs N? ?RUN ...?
source [file join [file dirname [info script]] .. lib corner_header.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set decks [file join $root bench plots]
set out [file join $root build plots]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# name, devices, passives, temperature, supply
set corners {
    tt_27C_1v80 {tt typical 27 1.80}
    ss_n40C_1v62 {ss high -40 1.62}
    ff_85C_1v98 {ff low 85 1.98}
}

# run, deck, corner
set runs {
    calibration_tt_27C_1v80 {calibration.sp tt_27C_1v80}
    bands_tt_27C_1v80 {bands.sp tt_27C_1v80}
    bands_ss_n40C_1v62 {bands.sp ss_n40C_1v62}
    bands_ff_85C_1v98 {bands.sp ff_85C_1v98}
    startup_tt_27C_1v80 {startup.sp tt_27C_1v80}
}

# the deck with its corner in place and the cosimulation library by its full path
proc deck {name temperature supply} {
    global decks root
    set handle [open [file join $decks $name]]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match {.lib *sky130.lib.spice*} $line]} {
            set line ".include header.spice"
        } elseif {[string match {.temp *} $line]} {
            set line ".temp $temperature"
        } elseif {[string match {.param vdd=*} $line]} {
            set line ".param vdd=$supply"
        } elseif {[string match {*simulation="build/cosim/*} $line]} {
            set line [string map [list {"build/cosim/} "\"[file join $root build cosim]/"] $line]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# a run that ngspice ends with an error, or whose log holds one, fails
proc problem {folder} {
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|Unable to open} $line]} {
            return [string trim $line]
        }
    }
    if {[regexp -line {^failures = (\S+)} $text -> failures] && $failures != 0} {
        return "$failures failed measures"
    }
    return ""
}

set queue {}
set running 0
set failed 0
proc start {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue folder]
        set pipe [open "|sh -c {cd $folder && exec ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $folder]
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}
proc finish {pipe folder} {
    global running
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set found [problem $folder]
    if {$status || $found ne ""} {
        puts stderr "plots: [file tail $folder] failed: $found"
        incr ::failed
    } else {
        puts "plots: [file tail $folder] done"
    }
    incr running -1
    start
}

set jobs 1
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    if {$option eq "-jobs"} {
        set argv [lassign $argv jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "plots: -jobs wants a count, not $jobs"
            exit 2
        }
    } else {
        puts stderr "plots: unknown option $option"
        exit 2
    }
}
set chosen $argv
if {[llength $chosen] == 0} {
    set chosen [dict keys $runs]
}

foreach needed [list [file join $root build extracted ninring_ring.spice] [file join $root build cosim ninring_search.so]] {
    if {![file exists $needed]} {
        puts stderr "plots: $needed is missing"
        exit 2
    }
}

foreach name $chosen {
    if {![dict exists $runs $name]} {
        puts stderr "plots: no run $name"
        exit 2
    }
    lassign [dict get $runs $name] deck corner
    lassign [dict get $corners $corner] devices passives temperature supply
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    close $handle
    set handle [open [file join $folder header.spice] w]
    puts -nonewline $handle [corner_header $kit $devices $passives]
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle [deck $deck $temperature $supply]
    close $handle
    lappend queue $folder
}

set ::env(ROOT) $root
start
if {$running > 0} {
    vwait done
}
exit [expr {$failed > 0}]
