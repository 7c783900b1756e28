ninring start-up at band 8 with the control at a third of the supply
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/spice/delay_cell.spice"
.include "$ROOT/spice/cap_bank.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"
.include "$ROOT/spice/ring.spice"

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
save v(en) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
tran 10p 42n

let supply = @vdd[dc]
let threshold = supply/2
let enable = -1
meas tran enable when v(en)=$&threshold rise=1
let until = 42n
let failures = 0

* latest start of the three stages
let latest = 0
foreach stage 1 2 3
  let d = v(p$stage) - v(n$stage)
  let from = enable
  .include "$ROOT/bench/lib/start_time.ngspice"
  let failures = failures + start_failed
  if start > latest
    let latest = start
  end
end

* phase from the start on, and over the last 20 ns alone
* A later start leaves too few cycles of a slow corner to time, so the phase is
* then taken over the last 20 ns.
let phase_from = latest
if phase_from > until - 20n
  let phase_from = until - 20n
end
let worst = 0
let settled_worst = 0
foreach stage 1 2 3
  let p = v(p$stage)
  let n = v(n$stage)
  let from = phase_from
  .include "$ROOT/bench/lib/phase_error.ngspice"
  let failures = failures + phase_failed
  if departure > worst
    let worst = departure
  end
  let from = until - 20n
  .include "$ROOT/bench/lib/phase_error.ngspice"
  let failures = failures + phase_failed
  if departure > settled_worst
    let settled_worst = departure
  end
end

if failures = 0
  let start_ns = (latest - enable)*1e9
  let phase_error_deg = worst
  let settled_phase_deg = settled_worst
  print start_ns phase_error_deg settled_phase_deg
end
.endc
.end
