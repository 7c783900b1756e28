ninring closed-loop calibration of the extracted core with the search in the loop
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/build/extracted/ninring_ring.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"
.include "$ROOT/spice/clamp.spice"
.include "$ROOT/spice/vco.spice"

.temp 27
.param vdd=1.8

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* loop filter stand-in
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* loads on the outputs
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1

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
* The library path is taken from the working folder, so by hand the deck runs from the project's root.
asearch [ref_d rst_d en_d div_d] [b3_d b2_d b1_d b0_d cal_d done_d fail_d] search
.model search d_cosim simulation="build/cosim/ninring_search.so"
aout [b3_d b2_d b1_d b0_d cal_d done_d fail_d] [b3 b2 b1 b0 cal done_a fail_a] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xdone_buf done_a 0 0 vdd_bench vdd_bench done sky130_fd_sc_hd__buf_2
xfail_buf fail_a 0 0 vdd_bench vdd_bench fail sky130_fd_sc_hd__buf_2

xvco vctrl en_pad cal b0 b1 b2 b3 clk_out clk_div4 vdd 0 ninring_vco

.control
set num_threads=1
* trtol and step of the calibration bench's closed loop
set xtrtol=2
save v(en_pad) v(rst_n) v(cal) v(done) v(fail) v(b0) v(b1) v(b2) v(b3) v(vctrl)
tran 40p 2.8u
set wr_singlescale
set wr_vecnames
wrdata calibration.dat v(en_pad) v(rst_n) v(cal) v(done) v(fail) v(b0) v(b1) v(b2) v(b3) v(vctrl)
.endc
.end
