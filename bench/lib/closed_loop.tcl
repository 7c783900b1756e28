namespace eval closed_loop {
    variable release_s 0.5e-6
}

# supplies of the IP and of the bench's buffers, the loop filter and the output loads, as every
# bench of the analog top has them
proc closed_loop::loads {{supply "{vdd}"}} {
    return [string map [list @SUPPLY@ $supply] {
vdd vdd 0 @SUPPLY@
vbench vdd_bench 0 @SUPPLY@

* loop filter stand-in and output loads
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1
}]
}

# The search around the analog top, given as text, from power-up to a run after done. The search,
# its bridges, the buffers and the loads are the same for the transistors and the model. Options:
# osdi (a compiled model to load), reference_delay, supply (a value or a waveform), trtol.
proc closed_loop::deck {title files vco length {options {}}} {
    variable release_s
    set options [dict merge {osdi "" reference_delay 5n supply "{vdd}" trtol ""} $options]
    set text "$title\n"
    foreach file [list [dict get $files header] [dict get $files netlist]] {
        append text ".include \"$file\"\n"
    }
    append text [string map [list @LOADS@ [loads [dict get $options supply]] \
            @COSIM@ [dict get $files cosim] @VCO@ $vco @RELEASE@ $release_s \
            @DELAY@ [dict get $options reference_delay] @SUPPLY@ [dict get $options supply]] {
@LOADS@
* reference, reset and enable through 50 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} @DELAY@ 100p 100p 12.4n 25n)
rref ref_source ref_pad 50
vrst rst_source 0 pwl(0 0 @RELEASE@ 0 {@RELEASE@ + 1e-10} {vdd})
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

@VCO@

.control
set num_threads=1
}]
    if {[dict get $options osdi] ne ""} {
        append text "pre_osdi [dict get $options osdi]\n"
    }
    # ngspice cuts trtol to 1 for any A device unless xtrtol is set
    if {[dict get $options trtol] ne ""} {
        append text "set xtrtol=[dict get $options trtol]\n"
    }
    append text "save v(clk_out) v(done) v(fail) v(b0) v(b1) v(b2) v(b3) v(vctrl) v(cal) i(vdd)\n"
    append text "tran 40p $length\n"
    append text "meas tran vctrl_release find v(vctrl) at=$release_s\n"
    return $text
}

# measures of a whole search, taken over 64 periods from 100 ns after done
proc closed_loop::measures {vdd} {
    return [string map [list @HALF@ [expr {$vdd / 2.0}]] {
meas tran t_done when v(done)=@HALF@ rise=1
let t_window = t_done + 100n
meas tran t_first when v(clk_out)=@HALF@ rise=1 td=$&t_window
meas tran t_last when v(clk_out)=@HALF@ rise=65 td=$&t_window
meas tran supply_current avg i(vdd) from=t_first to=t_last
let high = v(clk_out) gt @HALF@
meas tran high_share avg high from=t_first to=t_last
meas tran cal_fall when v(cal)=@HALF@ fall=1
meas tran level_b0 find v(b0) at=t_first
meas tran level_b1 find v(b1) at=t_first
meas tran level_b2 find v(b2) at=t_first
meas tran level_b3 find v(b3) at=t_first
meas tran level_fail find v(fail) at=t_first
meas tran vctrl_after find v(vctrl) at=t_first
}]
}

# landing, timing, frequency, duty and power of one search from its measures
proc closed_loop::outcome {found vdd} {
    variable release_s
    if {[measure::value $found level_fail] > $vdd / 2.0} {
        error "the search raised fail"
    }
    set levels {}
    foreach bit {0 1 2 3} {
        lappend levels [measure::value $found level_b$bit]
    }
    set t_first [measure::value $found t_first]
    set t_last [measure::value $found t_last]
    if {$t_last <= $t_first} {
        error "the last edge $t_last s is not after the first $t_first s"
    }
    return [dict create \
        landed_code [measure::band_code $levels $vdd] \
        freq_mhz [expr {64.0 / ($t_last - $t_first) / 1e6}] \
        done_us [expr {([measure::value $found t_done] - $release_s) * 1e6}] \
        cal_us [expr {([measure::value $found cal_fall] - $release_s) * 1e6}] \
        power_mw [expr {-[measure::value $found supply_current] * $vdd * 1e3}] \
        duty_pct [expr {100.0 * [measure::value $found high_share]}] \
        vctrl_after_v [measure::value $found vctrl_after] \
        vctrl_release_v [measure::value $found vctrl_release]]
}
