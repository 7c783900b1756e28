ninring antiphase of the two halves on the ideal band and its neighbours, control at 0.2 V and 1.0 V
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
vb0 b0_source 0 0
rb0 b0_source b0 50
vb1 b1_source 0 0
rb1 b1_source b1 50
vb2 b2_source 0 0
rb2 b2_source b2 50
vb3 b3_source 0 {vdd}
rb3 b3_source b3 50

* enable rises at 2 ns
ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_source en 50

* ring with its converter, dummies and the converter's loads
xring vctrl en b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 vdd 0 ninring_ring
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
let target = 480e6
let failures = 0
let frequencies = 0*vector(16)
let worst_low = 0
let worst_high = 0
let worst_code = -1

* A 40 ps step keeps 20 mismatch samples of six 200 ns runs near 20 CPU-min a corner.
* It reads 0.1 to 0.25 degrees above a 10 ps step.
let step = 40p

* ideal band at a third of the supply, by successive approximation over forced codes
let mid_scale = supply/3
alter vcontrol dc = $&mid_scale
let from = 10n
let until = 27n
let code = 0
let trial = 8
let half = 8
let ideal = -1
let band_failed = 0
let runs = 0
while runs < 5
  if trial < 0 or band_failed
    break
  end
  let bit0 = supply*(trial - 2*floor(trial/2))
  let bit1 = supply*(floor(trial/2) - 2*floor(trial/4))
  let bit2 = supply*(floor(trial/4) - 2*floor(trial/8))
  let bit3 = supply*floor(trial/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  tran $&step 27n
  let d = v(p3) - v(n3)
  .include "$ROOT/bench/lib/frequency.ngspice"
  let failures = failures + frequency_failed
  let frequencies[trial] = frequency
  destroy all
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
if ideal < 0
  let failures = failures + 1
end

* 200 ns after enable on each band, the last 50 ns judged
let from = 152n
let until = 202n
let band = ideal - 1
while band le ideal + 1
  if band ge 0 and band le 15
    let bit0 = supply*(band - 2*floor(band/2))
    let bit1 = supply*(floor(band/2) - 2*floor(band/4))
    let bit2 = supply*(floor(band/4) - 2*floor(band/8))
    let bit3 = supply*floor(band/8)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    foreach control 0.2 1.0
      alter vcontrol dc = $control
      tran $&step 202n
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
      if $control < 0.5 and worst > worst_low
        let worst_low = worst
      end
      if $control > 0.5 and worst > worst_high
        let worst_high = worst
      end
      if worst ge worst_low and worst ge worst_high
        let worst_code = band
      end
      destroy all
    end
  end
  let band = band + 1
end

if failures = 0
  let drift_phase_deg = worst_low
  if worst_high > worst_low
    let drift_phase_deg = worst_high
  end
  let drift_low_deg = worst_low
  let drift_high_deg = worst_high
  let ideal_code = ideal
  let ideal_mhz = frequencies[ideal]/1e6
  let worst_band = worst_code
  print drift_phase_deg drift_low_deg drift_high_deg
  print ideal_code ideal_mhz worst_band
end
.endc
.end
