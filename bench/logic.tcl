namespace eval logic {}

# the one line "name = N" of a run's log, N a count
proc logic::summary {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> number]} {
            lappend found $number
        }
    }
    if {[llength $found] == 0} {
        error "no line \"$name = N\""
    }
    if {[llength $found] > 1} {
        error "$name is printed [llength $found] times"
    }
    set number [lindex $found 0]
    if {![string is digit -strict $number]} {
        error "$name is not a count: \"$number\""
    }
    return [scan $number %d]
}

proc logic::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not installed"
    }
}

# runs a command into a log and returns the log's text
proc logic::run {what log args} {
    set status [catch {exec {*}$args >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "$what failed ($message), see $log"
    }
    return $text
}

proc logic::main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work
    set rtl [file join $root rtl]
    set bench [file join $root bench logic]

    foreach name {verilator iverilog vvp} {
        tool $name
    }

    # self-checking testbench in Verilator
    # the late synchronizer model stands in for rtl/ninring_sync.sv here
    set binary [file join $work verilator Vninring_search_tb]
    file delete -force [file join $work verilator]
    run "verilator build" [file join $work verilator.log] \
        verilator --binary -j 1 -Wno-ZERODLY --top-module ninring_search_tb \
        --Mdir [file join $work verilator] \
        [file join $rtl ninring_clock_gate.sv] \
        [file join $rtl ninring_search.sv] \
        [file join $bench ninring_sync_late.sv] \
        [file join $bench ninring_search_tb.sv]
    set text [run "testbench" [file join $work testbench.log] $binary]
    set failures [summary $text failures]
    set misses [summary $text listed_misses]

    # reset test in Icarus, with the synchronizer of the design
    set image [file join $work reset.vvp]
    file delete -force $image
    run "iverilog" [file join $work iverilog.log] \
        iverilog -g2012 -Wall -o $image \
        [file join $rtl ninring_sync.sv] \
        [file join $rtl ninring_clock_gate.sv] \
        [file join $rtl ninring_search.sv] \
        [file join $bench ninring_reset_tb.sv]
    set text [run "reset test" [file join $work reset.log] vvp -n $image]
    set unknown [summary $text unknown_outputs]

    puts "failures = $failures"
    puts "listed_misses = $misses"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
