source [file join [file dirname [info script]] .. bench lib runs.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set dir [file join [file dirname [file normalize [info script]]] .. build tests runs]
file delete -force $dir

# corner header of the kit's sections
set header [runs::corner_header /kit ss high]
check "fet parameters of the corner" {regexp {/kit/continuous/parameters_fet_ss.spice} $header} 1
check "high passives" {regexp {/kit/rescap/res_high__cap_high.spice} $header} 1
check "typical passives read as nom" {regexp {parameters_res_nom} [runs::corner_header /kit tt typical]} 1

# corner lines
check "kit library" {runs::corner_line {.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt} 85 1.98} \
    ".include header.spice"
check "temperature" {runs::corner_line ".temp 27" 85 1.98} ".temp 85"
check "supply" {runs::corner_line ".param vdd=1.8" 85 1.98} ".param vdd=1.98"
check "other line" {runs::corner_line "r1 a 0 1k" 85 1.98} "r1 a 0 1k"

# a deck file with its corner and an edit of each line
file mkdir $dir
runs::write [file join $dir corner.sp] "title\n.lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 27\nr1 a 0 1k\n"
proc upper {line} {
    return [string toupper $line]
}
check "deck in its corner" {runs::deck [file join $dir corner.sp] -40 1.62} "title\n.include header.spice\n.temp -40\nr1 a 0 1k\n"
check "deck with an edit" {runs::deck [file join $dir corner.sp] -40 1.62 upper} "TITLE\n.INCLUDE HEADER.SPICE\n.TEMP -40\nR1 A 0 1K\n"
fails "missing deck" {runs::deck [file join $dir absent.sp] -40 1.62}

# queue: a good run, one that ngspice ends with an error, one that the check refuses
set deck "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
set entries {}
foreach name {good broken refused} {
    file mkdir [file join $dir $name]
    set text $deck
    if {$name eq "broken"} {
        set text [string map {"op\n" "op\nquit 1\n"} $deck]
    }
    runs::write [file join $dir $name run.sp] $text
    lappend entries [file join $dir $name] run.sp
}
proc refuse {folder deck} {
    if {[file tail $folder] eq "refused"} {
        return "refused by the check"
    }
    set handle [open [file join $folder [file rootname $deck].log]]
    set text [read $handle]
    close $handle
    if {![regexp {v\(b\) = 5\.0+e-01} $text]} {
        return "no divider output"
    }
    return ""
}
check "two of three fail, two at a time" {runs::run expected 2 $entries refuse} 2
check "each run has its log" {llength [glob [file join $dir * run.log]]} 3
check "one at a time" {runs::run expected 1 $entries refuse} 2
check "no check, the broken run still fails" {runs::run expected 3 [lrange $entries 0 3] ""} 1

finish
