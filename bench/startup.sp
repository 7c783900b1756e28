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
save v(xring.xbank_p1_bot0) v(xring.xbank_p1_bot1) v(xring.xbank_p1_bot2)
save v(xring.xbank_n1_bot0) v(xring.xbank_n1_bot1) v(xring.xbank_n1_bot2)
save v(xring.xbank_p2_bot0) v(xring.xbank_p2_bot1) v(xring.xbank_p2_bot2)
save v(xring.xbank_n2_bot0) v(xring.xbank_n2_bot1) v(xring.xbank_n2_bot2)
save v(xring.xbank_p3_bot0) v(xring.xbank_p3_bot1) v(xring.xbank_p3_bot2)
save v(xring.xbank_n3_bot0) v(xring.xbank_n3_bot1) v(xring.xbank_n3_bot2)
tran 10p 42n

let supply = @vdd[dc]
let threshold = supply/2
let enable = -1
meas tran enable when v(en)=$&threshold rise=1
let until = 42n
let settled_from = until - 20n
let failures = 0

* latest start of the three stages
* A held swing under a quarter of the supply is no start, whatever its peak.
let least_swing = supply/4
let latest = 0
let least_held = 1e30
foreach stage 1 2 3
  let d = v(p$stage) - v(n$stage)
  let from = enable
  .include "$ROOT/bench/lib/start_time.ngspice"
  let failures = failures + start_failed
  if start > latest
    let latest = start
  end
  if held < least_held
    let least_held = held
  end
end

* phase from the start on, or over the last 20 ns where the start leaves less
let phase_from = latest
if phase_from > settled_from
  let phase_from = settled_from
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
  let from = settled_from
  .include "$ROOT/bench/lib/phase_error.ngspice"
  let failures = failures + phase_failed
  if departure > settled_worst
    let settled_worst = departure
  end
end

* ring node extremes over the last 20 ns
let node_low = 1e30
let node_high = -1e30
foreach node p1 n1 p2 n2 p3 n3
  meas tran lowest min v($node) from=$&settled_from to=$&until
  meas tran highest max v($node) from=$&settled_from to=$&until
  if lowest < node_low
    let node_low = lowest
  end
  if highest > node_high
    let node_high = highest
  end
end

* lowest bottom plate of the off units, bits 0 to 2 at code 8
let plate_low = 1e30
foreach node p1 n1 p2 n2 p3 n3
  foreach bit 0 1 2
    meas tran plate min v(xring.xbank_{$node}_bot{$bit}) from=$&settled_from to=$&until
    if plate < plate_low
      let plate_low = plate
    end
  end
end

if failures = 0
  let start_ns = (latest - enable)*1e9
  let phase_error_deg = worst
  let settled_phase_deg = settled_worst
  let held_swing_v = least_held
  let node_low_v = node_low
  let node_high_v = node_high
  let off_plate_low_v = plate_low
  print start_ns phase_error_deg settled_phase_deg held_swing_v
  print node_low_v node_high_v off_plate_low_v
end
.endc
.end
