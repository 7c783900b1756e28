ninring antiphase of the two halves at band 8, control at 0.2 V and 1.0 V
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
vcontrol control 0 0.2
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
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)

let supply = @vdd[dc]
let threshold = supply/2
let until = 202n
let from = 152n
let failures = 0
let worst_low = 0
let worst_high = 0

* 200 ns after enable at each end of the control range, the last 50 ns judged
foreach control 0.2 1.0
  alter vcontrol dc = $control
  tran 10p 202n
  let worst = 0
  foreach stage 1 2 3
    let p = v(p$stage)
    let n = v(n$stage)
    .include "$ROOT/bench/lib/phase_error.ngspice"
    let failures = failures + phase_failed
    if departure > worst
      let worst = departure
    end
  end
  if $control < 0.5
    let worst_low = worst
  else
    let worst_high = worst
  end
  destroy all
end

if failures = 0
  let drift_phase_deg = worst_low
  if worst_high > worst_low
    let drift_phase_deg = worst_high
  end
  let drift_low_deg = worst_low
  let drift_high_deg = worst_high
  print drift_phase_deg drift_low_deg drift_high_deg
end
.endc
.end
