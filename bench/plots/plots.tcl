# usage: tclsh bench/plots/plots.tcl ?-jobs N? ?RUN ...?
source [file join [file dirname [info script]] .. lib runs.tcl]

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

# the cosimulation library by its full path
proc cosim_path {line} {
    return [string map [list {simulation="build/cosim/} "simulation=\"[file join $::root build cosim]/"] $line]
}

# a run that ngspice ends with an error, or whose log holds one, fails
proc problem {folder deck} {
    set handle [open [file join $folder [file rootname $deck].log]]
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

set queue {}
foreach name $chosen {
    if {![dict exists $runs $name]} {
        puts stderr "plots: no run $name"
        exit 2
    }
    lassign [dict get $runs $name] deck corner
    lassign [dict get $corners $corner] devices passives temperature supply
    set folder [file join $out $name]
    file delete -force $folder
    runs::folder $folder $kit $devices $passives
    runs::write [file join $folder run.sp] "[runs::deck [file join $decks $deck] $temperature $supply cosim_path]\n"
    lappend queue $folder run.sp
}

set ::env(ROOT) $root
exit [expr {[runs::run plots $jobs $queue problem] > 0}]
