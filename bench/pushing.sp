ninring frequency pushing, control held at 0.6 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/spice/delay_cell.spice"
.include "$ROOT/spice/cap_bank.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"
.include "$ROOT/spice/clamp.spice"
.include "$ROOT/spice/ring.spice"
.include "$ROOT/spice/vco.spice"

.param vdd=1.8
.param step=0

vdd vdd 0 {vdd*(1+step)}
vbench vdd_bench 0 {vdd*(1+step)}

* control held by a loop filter stand-in
vhold hold 0 0.6
rhold hold vctrl 1k
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* band 8, clamp off, enable after 2 ns
vcal cal_source 0 0
rcal cal_source cal 50
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd*(1+step)})
ren en_source en 50
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd*(1+step)}
rhigh high_source high 50

xvco vctrl en cal low low low high clk_out clk_div4 vdd 0 ninring_vco
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1

.control
set num_threads=1
save v(xvco.p3) v(xvco.n3)

* eight periods after 30 ns, each figure copied out before the next run clears the plot
alterparam step=-0.05
reset
tran 20p 150n
let swing = v(xvco.p3) - v(xvco.n3)
meas tran low_first when swing=0 rise=1 td=30n
meas tran low_last when swing=0 rise=9 td=30n
let f_run = 8/(low_last - low_first)
set f_low = "$&f_run"

alterparam step=0.05
reset
tran 20p 150n
let swing = v(xvco.p3) - v(xvco.n3)
meas tran high_first when swing=0 rise=1 td=30n
meas tran high_last when swing=0 rise=9 td=30n
let f_run = 8/(high_last - high_first)
set f_high = "$&f_run"

alterparam step=0
reset
tran 20p 150n
let swing = v(xvco.p3) - v(xvco.n3)
meas tran mid_first when swing=0 rise=1 td=30n
meas tran mid_last when swing=0 rise=9 td=30n
let f_mid = 8/(mid_last - mid_first)

let pct_per_pct = abs($f_high - $f_low)/f_mid*100/10
let f_mid_mhz = f_mid/1e6
print f_mid_mhz
print pct_per_pct
.endc
.end
