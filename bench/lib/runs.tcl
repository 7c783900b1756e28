namespace eval runs {
    variable queue {}
    variable running 0
    variable failed 0
}

# model includes of one corner, in the order of the kit's own .lib sections
proc runs::corner_header {kit devices passives} {
    set set [expr {$passives eq "typical" ? "nom" : $passives}]
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$devices.spice continuous/parameters_res_$set.spice \
            continuous/parameters_cap_$set.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$devices.spice corners/$devices/specialized_cells.spice \
            rescap/res_${passives}__cap_$passives.spice rescap/res_${passives}__cap_${passives}__lin.spice] {
        append text ".include [file join $kit $file]\n"
    }
    return $text
}

proc runs::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a run folder with the corner's header and ngspice in HSPICE compatibility
proc runs::folder {folder kit devices passives} {
    file mkdir $folder
    write [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    write [file join $folder header.spice] [corner_header $kit $devices $passives]
}

# a deck line with the corner put in its place: header, temperature and supply
proc runs::corner_line {line temperature supply} {
    if {[string match {.lib *sky130.lib.spice*} $line]} {
        return ".include header.spice"
    } elseif {[string match {.temp *} $line]} {
        return ".temp $temperature"
    } elseif {[string match {.param vdd=*} $line]} {
        return ".param vdd=$supply"
    }
    return $line
}

# a deck file with the corner in place, each line passed through edit if one is given
proc runs::deck {path temperature supply {edit ""}} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [corner_line $line $temperature $supply]
        if {$edit ne ""} {
            set line [{*}$edit $line]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Runs ngspice on each folder and deck of the list, up to limit at a time, each to the deck's .log.
# check is called with the folder and the deck and returns the problem of a run, or nothing.
# Returns how many runs failed.
proc runs::run {tool limit entries check} {
    variable queue
    variable running
    variable failed 0
    set queue $entries
    start $tool $limit $check
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $failed
}

proc runs::start {tool limit check} {
    variable queue
    variable running
    while {$running < $limit && [llength $queue] > 0} {
        set queue [lassign $queue folder deck]
        set log [file rootname $deck].log
        set pipe [open "|sh -c {cd $folder && exec ngspice -b $deck > $log 2>&1}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list [namespace current]::finish $pipe $folder $deck $tool $limit $check]
        incr running
    }
}

proc runs::finish {pipe folder deck tool limit check} {
    variable running
    variable failed
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set problem ""
    if {[catch {close $pipe}]} {
        set problem "ngspice failed"
    } elseif {$check ne ""} {
        set problem [{*}$check $folder $deck]
    }
    if {$problem ne ""} {
        puts stderr "$tool: $folder/$deck failed: $problem"
        incr failed
    }
    incr running -1
    start $tool $limit $check
}
