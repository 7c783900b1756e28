.subckt ninring_vco vctrl en cal b0 b1 b2 b3 clk_out clk_div4 vdd vss

* logic interface
xbuf_en en vss vss vdd vdd en_core sky130_fd_sc_hd__buf_2
xbuf_cal cal vss vss vdd vdd cal_core sky130_fd_sc_hd__buf_2
xbuf_b0 b0 vss vss vdd vdd b0_core sky130_fd_sc_hd__buf_2
xbuf_b1 b1 vss vss vdd vdd b1_core sky130_fd_sc_hd__buf_2
xbuf_b2 b2 vss vss vdd vdd b2_core sky130_fd_sc_hd__buf_2
xbuf_b3 b3 vss vss vdd vdd b3_core sky130_fd_sc_hd__buf_2
xbuf_div div_core vss vss vdd vdd clk_div4 sky130_fd_sc_hd__buf_2

* ring
xring vctrl en_core b0_core b1_core b2_core b3_core p1 n1 p2 n2 p3 n3 vdd vss ninring_ring

* converter, with dummies on the other stages
xconv p3 n3 clk_out vdd vss ninring_d2s
xdummy1 p1 n1 dummy1 vdd vss ninring_d2s
xdummy2 p2 n2 dummy2 vdd vss ninring_d2s

* prescaler supply, cut while en is low
* A stopped TSPC leaves dynamic nodes floating, which drift to mid-rail and draw crowbar current
* (16 uA at tt, 56 uA at ff and 85 C), so its supply is switched off and its output held low.
xmen_inv_n en_core_b en_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gates
xmen_inv_p en_core_b en_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
xmdiv_head vdd_div en_core_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; tens of mV of drop at the prescaler's peak current
xmdiv_hold div_core en_core_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the buffer input at vss while the prescaler is off
xcdiv vdd_div vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, carries the prescaler's edges

* prescaler and clamp
xdiv clk_out div_core vdd_div vss ninring_prescaler
xclamp cal_core vctrl vdd vss ninring_clamp

* wire loads
cw_clk clk_out vss 3f
cw_div div_core vss 2f
cw_vdd_div vdd_div vss 5f
cw_vctrl vctrl vss 5f
.ends
