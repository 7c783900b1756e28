ninring start-up of the extracted core at band 8 with the control at a third of the supply
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/build/extracted/ninring_ring.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"

.temp 27
.param vdd=1.8

vdd vdd 0 {vdd}

* control and band code through 50 ohm
vcontrol control 0 {vdd/3}
rcontrol control vctrl 50
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

* enable rises at 2 ns
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en 50

* ring with its converter, dummies and the converter's loads
xring vctrl en low low low high p1 n1 p2 n2 p3 n3 vdd 0 ninring_ring
xconv p3 n3 clk_out vdd 0 ninring_d2s
xdummy1 p1 n1 spare1 vdd 0 ninring_d2s
xdummy2 p2 n2 spare2 vdd 0 ninring_d2s
xclkload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
xdiv clk_out clk_div4 vdd 0 ninring_prescaler
xdivload clk_div4 0 0 vdd vdd div_clock sky130_fd_sc_hd__clkbuf_1
cw_clk clk_out 0 3f

.control
set num_threads=1
save v(en) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(clk_out)
tran 10p 22n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(clk_out)
.endc
.end
