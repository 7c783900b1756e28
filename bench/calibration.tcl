source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib closed_loop.tcl]

set root [pwd]
if {[catch {measure::settings {HEADER NETLIST DIR VDD}} settings]} {
    puts stderr "calibration: $settings"
    exit 2
}
lassign $settings header netlist dir vdd
set cosim [file join $root build cosim ninring_search.so]
if {![file exists $cosim]} {
    puts stderr "calibration: $cosim is missing; run make first"
    exit 2
}

set target_mhz 480.0
set files [dict create header $header netlist $netlist cosim $cosim]
# the drawn ring comes with the cells' netlist
set vco ".include \"[file join $root spice vco.spice]\"\n"
append vco "xvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco"

# ngspice in its own run; a non-zero exit or any error line voids the bench
proc simulate {name text} {
    global dir
    if {[catch {measure::run_deck $dir $name $text} found]} {
        puts stderr "calibration: $found"
        exit 1
    }
    return $found
}

# closed loop
# At 20 ps trtol 2 gave the landing and frequency of trtol 1, and with KLU and a 40 ps step the loop
# takes 0.6 of the CPU time. From trtol 3 up the typical run stopped with a time step too small.
set text [closed_loop::deck "ninring closed-loop calibration" $files $vco 2.8u {trtol 2}]
append text [closed_loop::measures $vdd]
append text ".endc\n"
if {[catch {closed_loop::outcome [simulate closed_loop $text] $vdd} run]} {
    puts stderr "calibration: $run"
    exit 1
}
set landed [dict get $run landed_code]

# forced bands at mid-scale control, clamp held on
proc forced {codes} {
    global vdd header netlist vco
    set half [expr {$vdd / 2.0}]
    set text "ninring forced bands\n.include \"$header\"\n.include \"$netlist\"\n"
    append text [closed_loop::loads]
    append text [string map [list @BANDS@ [measure::band_sources] @VCO@ $vco] {
.param bit0=0 bit1=0 bit2=0 bit3=0
vcal cal_source 0 {vdd}
rcal cal_source cal 50
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en_pad 50
@BANDS@
@VCO@

.control
set num_threads=1
save v(clk_out)
}]
    foreach code $codes {
        append text [measure::band_bits $code]
        append text "reset\ntran 20p 75n\n"
        append text "meas tran first_$code when v(clk_out)=$half rise=1 td=30n\n"
        append text "meas tran last_$code when v(clk_out)=$half rise=11 td=30n\n"
    }
    append text ".endc\n"
    set found [simulate forced_[join $codes _] $text]
    set frequencies {}
    foreach code $codes {
        set span [expr {[measure::value $found last_$code] - [measure::value $found first_$code]}]
        dict set frequencies $code [expr {10.0 / $span / 1e6}]
    }
    return $frequencies
}

# the landed band and its neighbours, then outward while a nearer band may lie beyond
set codes {}
foreach code [list [expr {$landed - 1}] $landed [expr {$landed + 1}]] {
    if {$code >= 0 && $code <= 15} {
        lappend codes $code
    }
}
set frequencies [forced $codes]
for {set round 0} {$round < 14} {incr round} {
    set more [measure::next_codes $frequencies $target_mhz]
    if {$more eq ""} {
        break
    }
    set frequencies [dict merge $frequencies [forced $more]]
}
set ideal [measure::ideal_code $frequencies $target_mhz]

puts "landed_code = $landed"
puts "ideal_code = $ideal"
puts "code_error = [measure::code_error $landed $ideal]"
foreach {name digits} {freq_mhz 3 done_us 4 cal_us 4 power_mw 4 duty_pct 3 vctrl_after_v 4 vctrl_release_v 4} {
    puts [format "%s = %.*f" $name $digits [dict get $run $name]]
}
foreach code [lsort -integer [dict keys $frequencies]] {
    puts [format "forced_%d_mhz = %.3f" $code [dict get $frequencies $code]]
}
