source [file join [file dirname [info script]] lib measure.tcl]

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
set release_s 0.5e-6
set half [expr {$vdd / 2.0}]

proc deck_head {title} {
    global header netlist root
    set text "$title\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n"
    # the drawn ring comes with the cells' netlist
    append text ".include \"[file join $root spice vco.spice]\"\n"
    return $text
}

# ngspice in its own run; a non-zero exit or any error line voids the bench
proc simulate {name text} {
    global dir
    if {[catch {measure::run_deck $dir $name $text} found]} {
        puts stderr "calibration: $found"
        exit 1
    }
    return $found
}

# sources, loads and supplies shared by both decks
proc bench_common {} {
    global vdd
    return [string map [list @VDD@ $vdd] {
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* loop filter stand-in
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* loads on the outputs
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1
}]
}

# closed loop
set text [deck_head "ninring closed-loop calibration"]
append text [bench_common]
append text [string map [list @VDD@ $vdd @COSIM@ $cosim] {
* reference, reset and enable through 50 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rref ref_source ref_pad 50
vrst rst_source 0 pwl(0 0 0.5u 0 0.5001u {vdd})
rrst rst_source rst_pad 50
ven en_source 0 pwl(0 0 0.4u 0 0.4001u {vdd})
ren en_source en_pad 50
xref_buf ref_pad 0 0 vdd_bench vdd_bench ref_clock sky130_fd_sc_hd__buf_2
xrst_buf rst_pad 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xen_buf en_pad 0 0 vdd_bench vdd_bench en_logic sky130_fd_sc_hd__buf_2

* search logic
ain [ref_clock rst_n en_logic div_clock] [ref_d rst_d en_d div_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
* d_cosim takes both vectors most significant bit first
asearch [ref_d rst_d en_d div_d] [b3_d b2_d b1_d b0_d cal_d done_d fail_d] search
.model search d_cosim simulation="@COSIM@"
aout [b3_d b2_d b1_d b0_d cal_d done_d fail_d] [b3 b2 b1 b0 cal done_a fail_a] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xdone_buf done_a 0 0 vdd_bench vdd_bench done sky130_fd_sc_hd__buf_2
xfail_buf fail_a 0 0 vdd_bench vdd_bench fail sky130_fd_sc_hd__buf_2

xvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco

.control
set num_threads=1
save v(clk_out) v(done) v(fail) v(b0) v(b1) v(b2) v(b3) v(vctrl) i(vdd)
tran 20p 2.8u
meas tran t_done when v(done)=@HALF@ rise=1
let t_window = t_done + 100n
meas tran t_first when v(clk_out)=@HALF@ rise=1 td=$&t_window
meas tran t_last when v(clk_out)=@HALF@ rise=65 td=$&t_window
meas tran supply_current avg i(vdd) from=t_first to=t_last
let high = v(clk_out) gt @HALF@
meas tran high_share avg high from=t_first to=t_last
meas tran level_b0 find v(b0) at=t_first
meas tran level_b1 find v(b1) at=t_first
meas tran level_b2 find v(b2) at=t_first
meas tran level_b3 find v(b3) at=t_first
meas tran level_fail find v(fail) at=t_first
meas tran vctrl_after find v(vctrl) at=t_first
.endc
}]
set text [string map [list @HALF@ $half] $text]
set found [simulate closed_loop $text]

set t_done [measure::value $found t_done]
set t_first [measure::value $found t_first]
set t_last [measure::value $found t_last]
set freq_mhz [expr {64.0 / ($t_last - $t_first) / 1e6}]
set done_us [expr {($t_done - $release_s) * 1e6}]
set power_mw [expr {-[measure::value $found supply_current] * $vdd * 1e3}]
set duty_pct [expr {100.0 * [measure::value $found high_share]}]
set levels {}
foreach bit {0 1 2 3} {
    lappend levels [measure::value $found level_b$bit]
}
set landed [measure::band_code $levels $vdd]
if {[measure::value $found level_fail] > $half} {
    puts stderr "calibration: the search raised fail"
    exit 1
}

# forced bands at mid-scale control, clamp held on
proc forced {codes} {
    global vdd half
    set text [deck_head "ninring forced bands"]
    append text [bench_common]
    append text [string map [list @VDD@ $vdd @BANDS@ [measure::band_sources]] {
.param bit0=0 bit1=0 bit2=0 bit3=0
vcal cal_source 0 {vdd}
rcal cal_source cal 50
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en_pad 50
@BANDS@
xvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco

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

set codes {}
for {set code [expr {$landed - 2}]} {$code <= $landed + 2} {incr code} {
    if {$code >= 0 && $code <= 15} {
        lappend codes $code
    }
}
set frequencies [forced $codes]
for {set round 0} {$round < 13} {incr round} {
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
puts [format "freq_mhz = %.3f" $freq_mhz]
puts [format "done_us = %.4f" $done_us]
puts [format "power_mw = %.4f" $power_mw]
puts [format "duty_pct = %.3f" $duty_pct]
puts [format "vctrl_after_v = %.4f" [measure::value $found vctrl_after]]
foreach code [lsort -integer [dict keys $frequencies]] {
    puts [format "forced_%d_mhz = %.3f" $code [dict get $frequencies $code]]
}
