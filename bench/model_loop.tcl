source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] .. model card.tcl]

set release_s 0.5e-6

proc simulate {name text} {
    global dir
    return [measure::run_deck $dir $name $text]
}

# The closed loop of the calibration bench, with the analog top given as text. The
# search, its bridges, the buffers and the loads are those of the calibration bench.
# A sweep may delay the reference and give the supply as a waveform.
proc loop_deck {title vco length {osdi ""} {reference_delay 5n} {supply "{vdd}"}} {
    global header netlist cosim
    set text "$title\n.include \"$header\"\n.include \"$netlist\"\n"
    append text [string map [list @COSIM@ $cosim @VCO@ $vco @DELAY@ $reference_delay @SUPPLY@ $supply] {
vdd vdd 0 @SUPPLY@
vbench vdd_bench 0 @SUPPLY@

* loop filter stand-in and output loads
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1

* reference, reset and enable through 50 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} @DELAY@ 100p 100p 12.4n 25n)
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
asearch [ref_d rst_d en_d div_d] [b3_d b2_d b1_d b0_d cal_d done_d fail_d] search
.model search d_cosim simulation="@COSIM@"
aout [b3_d b2_d b1_d b0_d cal_d done_d fail_d] [b3 b2 b1 b0 cal done_a fail_a] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xdone_buf done_a 0 0 vdd_bench vdd_bench done sky130_fd_sc_hd__buf_2
xfail_buf fail_a 0 0 vdd_bench vdd_bench fail sky130_fd_sc_hd__buf_2

@VCO@
}]
    append text ".control\nset num_threads=1\n"
    if {$osdi ne ""} {
        append text "pre_osdi $osdi\n"
    }
    append text "save v(clk_out) v(done) v(fail) v(b0) v(b1) v(b2) v(b3) v(vctrl) v(cal) i(vdd)\n"
    # The model bounds its own step, so ngspice may take up to 40 ps, twice the calibration
    # bench's. On a 20 ps grid the model's run at ss_n40C_1v62 stopped with a time step too small.
    append text "tran 40p $length\n"
    append text "meas tran vctrl_release find v(vctrl) at=$::release_s\n"
    return $text
}

proc transistor_vco {} {
    return ".include \"[file join $::root spice vco.spice]\"\nxvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco"
}

proc model_vco {card} {
    return "nvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 vco_card\n$card"
}

# whole search through the model: landing, time, frequency and power after done
proc model_loop {name card {reference_delay 5n} {supply "{vdd}"}} {
    global vdd
    set half [expr {$vdd / 2.0}]
    set text [loop_deck "ninring closed-loop calibration through the model" [model_vco $card] 2.8u \
        [file join $::root build model ninring_vco.osdi] $reference_delay $supply]
    append text [string map [list @HALF@ $half] {
meas tran t_done when v(done)=@HALF@ rise=1
let t_window = t_done + 100n
meas tran t_first when v(clk_out)=@HALF@ rise=1 td=$&t_window
meas tran t_last when v(clk_out)=@HALF@ rise=65 td=$&t_window
meas tran supply_current avg i(vdd) from=t_first to=t_last
meas tran cal_fall when v(cal)=@HALF@ fall=1
meas tran level_b0 find v(b0) at=t_first
meas tran level_b1 find v(b1) at=t_first
meas tran level_b2 find v(b2) at=t_first
meas tran level_b3 find v(b3) at=t_first
meas tran level_fail find v(fail) at=t_first
meas tran vctrl_after find v(vctrl) at=t_first
.endc
.end
}]
    return [simulate $name $text]
}

# the transistors up to reset release, where the clamp has held vctrl since time zero
proc transistor_release {} {
    set text [loop_deck "ninring transistors to reset release" [transistor_vco] [expr {$::release_s + 2e-9}]]
    append text ".endc\n.end\n"
    return [measure::value [simulate transistor_release $text] vctrl_release]
}

# landing and timing of one closed-loop run
proc outcome {found} {
    global vdd release_s
    set half [expr {$vdd / 2.0}]
    if {[measure::value $found level_fail] > $half} {
        error "the search raised fail"
    }
    set levels {}
    foreach bit {0 1 2 3} {
        lappend levels [measure::value $found level_b$bit]
    }
    set t_first [measure::value $found t_first]
    set t_last [measure::value $found t_last]
    return [dict create \
        landed_code [measure::band_code $levels $vdd] \
        freq_mhz [expr {64.0 / ($t_last - $t_first) / 1e6}] \
        done_us [expr {([measure::value $found t_done] - $release_s) * 1e6}] \
        cal_us [expr {([measure::value $found cal_fall] - $release_s) * 1e6}] \
        power_mw [expr {-[measure::value $found supply_current] * $vdd * 1e3}] \
        vctrl_after_v [measure::value $found vctrl_after] \
        vctrl_release_v [measure::value $found vctrl_release]]
}

# cosimulation library, compiled model and the deck's settings
proc setup {} {
    global root header netlist dir vdd cosim
    set root [pwd]
    lassign [measure::settings {HEADER NETLIST DIR VDD CORNER}] header netlist dir vdd corner
    set cosim [file join $root build cosim ninring_search.so]
    foreach needed [list $cosim [file join $root build model ninring_vco.osdi]] {
        if {![file exists $needed]} {
            error "$needed is missing; run make cosim model first"
        }
    }
    return $corner
}

proc main {} {
    global root
    set corner [setup]
    set card [card::read [file join $root model cards $corner.va]]
    set run [outcome [model_loop model_loop [card::model_line $card]]]
    set transistor_release [transistor_release]

    set figures {}
    lappend figures "landed_code = [dict get $run landed_code]"
    foreach {name digits} {freq_mhz 3 done_us 4 cal_us 4 power_mw 4 vctrl_after_v 4} {
        lappend figures [format "%s = %.*f" $name $digits [dict get $run $name]]
    }
    set model_release [dict get $run vctrl_release_v]
    lappend figures [format "model_vctrl_release_v = %.4f" $model_release]
    lappend figures [format "transistor_vctrl_release_v = %.4f" $transistor_release]
    lappend figures [format "vctrl_release_error_mv = %.2f" [expr {1e3 * abs($model_release - $transistor_release)}]]
    return $figures
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {main} figures]} {
        puts stderr "model_loop: $figures"
        exit 1
    }
    puts [join $figures "\n"]
}
