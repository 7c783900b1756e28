ninring supply current with en low, beyond the clamp divider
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

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* cal high and band 1000, as the search holds them in reset
vcal cal_source 0 {vdd}
rcal cal_source cal 50
vlow low_source 0 0
rlow low_source low 50
vhigh high_source 0 {vdd}
rhigh high_source high 50

* enable for 40 ns, then off
* The ring runs first so that the prescaler and the ring stop in states that the
* circuit itself left. The run then lasts 1 s, because leakage moves the prescaler's
* floating nodes slowly at ss cold.
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd} 42n {vdd} 42.1n 0)
ren en_source en 50

* loop filter stand-in, starting at the clamp's level
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ic v(vctrl)={vdd/3}

xvco vctrl en cal low low low high clk_out clk_div4 vdd 0 ninring_vco
xclkload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_4
xdivload clk_div4 0 0 vdd_bench vdd_bench div_clock sky130_fd_sc_hd__clkbuf_1

.control
set num_threads=1
save i(vdd) v(xvco.p3) v(xvco.n3) @m.xvco.xclamp.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 1m 1

let failures = 0

* the ring must have run while en was high
let swing = v(xvco.p3) - v(xvco.n3)
let eighth_crossing = 0
meas tran eighth_crossing when swing=0 cross=8 td=2n
if eighth_crossing le 0 or eighth_crossing > 42n
  let failures = 1
  echo "Error: idle: the ring did not run while en was high"
end

* supply and divider currents over the last 100 ms, and from 10 to 20 ms
let divider = abs(@m.xvco.xclamp.xmp2.msky130_fd_pr__pfet_01v8[id])
meas tran supply_late avg i(vdd) from=0.9 to=1
meas tran divider_late avg divider from=0.9 to=1
meas tran supply_early avg i(vdd) from=10m to=20m
meas tran divider_early avg divider from=10m to=20m
if divider_late < 10u
  let failures = 1
  echo "Error: idle: no current in the clamp divider, so cal is not high"
end

if failures = 0
  let idle_ua = -1e6*supply_late - 1e6*divider_late
  let idle_10ms_ua = -1e6*supply_early - 1e6*divider_early
  let divider_ua = 1e6*divider_late
  print idle_ua idle_10ms_ua divider_ua
end
.endc
.end
