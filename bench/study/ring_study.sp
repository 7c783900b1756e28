ninring delay-cell study: bands, tuning, phase, power and idle current
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/spice/delay_cell.spice"
.include "$ROOT/spice/cap_bank.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"
.include "$ROOT/spice/ring.spice"
.temp 27

.param vdd=1.8
.include "$ROOT/bench/study/ring_bench.cir"

.control
set num_threads=1

* parts to run and the allowance, rewritten by the study script
let quick = 0
let allowance = 21.8e-15

let supply = @vdd[dc]
let target = 480e6
let failures = 0
let f_middle = vector(16)*0
let f_extra = vector(16)*0
let f_low = vector(16)*0
let f_high = vector(16)*0
let currents = vector(5)*0

* band 0 to 15 at a third of the supply, without and with the allowance
* A quick run takes bands 0, 7 and 15 without the allowance.
let pass = 0
while pass < 2
  if pass = 1
    alter cextra_p1 $&allowance
    alter cextra_n1 $&allowance
    alter cextra_p2 $&allowance
    alter cextra_n2 $&allowance
    alter cextra_p3 $&allowance
    alter cextra_n3 $&allowance
  end
  let code = 0
  while code < 16
    let bit0 = supply*(code - 2*floor(code/2))
    let bit1 = supply*(floor(code/2) - 2*floor(code/4))
    let bit2 = supply*(floor(code/4) - 2*floor(code/8))
    let bit3 = supply*floor(code/8)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    alter vb3 dc = $&bit3
    save v(p3) v(n3)
    tran 10p 25n
    let d = v(p3) - v(n3)
    let from = 8n
    let until = 25n
    .include "$ROOT/bench/lib/frequency.ngspice"
    let failures = failures + frequency_failed
    if pass = 0
      let f_middle[code] = frequency
    else
      let f_extra[code] = frequency
    end
    destroy all
    let code = code + 1
    if quick
      if code = 8
        let code = 15
      end
      if code = 1
        let code = 7
      end
    end
  end
  if quick
    break
  end
  let pass = pass + 1
end
alter cextra_p1 1e-18
alter cextra_n1 1e-18
alter cextra_p2 1e-18
alter cextra_n2 1e-18
alter cextra_p3 1e-18
alter cextra_n3 1e-18

* ideal band, nearest 480 MHz, a tie to the lower code
let ideal = 0
let ideal_extra = 0
let code = 1
while code < 16
  if f_middle[code] > 0 and abs(f_middle[code] - target) < abs(f_middle[ideal] - target)
    let ideal = code
  end
  if f_extra[code] > 0 and abs(f_extra[code] - target) < abs(f_extra[ideal_extra] - target)
    let ideal_extra = code
  end
  let code = code + 1
end
if quick
  let ideal = 7
end

* tuning of the ideal band and its neighbours
let worst_rise = 1e9
let worst_fall = 1e9
let code = ideal - 1
if code < 0 or quick
  let code = ideal
end
let last_code = ideal + 1
if last_code > 15 or quick
  let last_code = ideal
end
while code le last_code
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*floor(code/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  if f_middle[code] = 0
    save v(p3) v(n3)
    tran 10p 25n
    let d = v(p3) - v(n3)
    let from = 8n
    let until = 25n
    .include "$ROOT/bench/lib/frequency.ngspice"
    let failures = failures + frequency_failed
    let f_middle[code] = frequency
    destroy all
  end
  foreach control 0.2 1.0
    alter vcontrol dc = $control
    save v(p3) v(n3)
    tran 10p 25n
    let d = v(p3) - v(n3)
    let from = 8n
    let until = 25n
    .include "$ROOT/bench/lib/frequency.ngspice"
    let failures = failures + frequency_failed
    if $control < 0.5
      let f_low[code] = frequency
    else
      let f_high[code] = frequency
    end
    destroy all
  end
  if f_middle[code] > 0 and f_low[code] > 0 and f_high[code] > 0
    let fast = f_low[code]
    let slow = f_high[code]
    if f_high[code] > f_low[code]
      let fast = f_high[code]
      let slow = f_low[code]
    end
    let rise = 100*(fast/f_middle[code] - 1)
    let fall = 100*(1 - slow/f_middle[code])
    if rise < worst_rise
      let worst_rise = rise
    end
    if fall < worst_fall
      let worst_fall = fall
    end
  end
  let code = code + 1
end
let mid_level = supply/3
alter vcontrol dc = $&mid_level

* phase over 200 ns at both ends of the control range, ideal band and neighbours
let threshold = supply/2
let worst_phase = 0
let code = ideal - 1
if code < 0
  let code = ideal
end
let last_code = ideal + 1
if last_code > 15
  let last_code = ideal
end
if quick
  let last_code = -1
end
while code le last_code
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*floor(code/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  foreach control 0.2 1.0
    alter vcontrol dc = $control
    save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
    tran 10p 200n
    let from = 100n
    let until = 200n
    foreach stage 1 2 3
      let p = v(p$stage)
      let n = v(n$stage)
      .include "$ROOT/bench/lib/phase_error.ngspice"
      let failures = failures + phase_failed
      if departure > worst_phase
        let worst_phase = departure
      end
    end
    destroy all
  end
  let code = code + 1
end
alter vcontrol dc = $&mid_level

* power, stage current and tuning-branch current at the ideal band
* The through current is the part of the tuning pfet's current that the coupling nfet
* carries at the same time, so it runs from the other half's input to vss.
let code = ideal
let bit0 = supply*(code - 2*floor(code/2))
let bit1 = supply*(floor(code/2) - 2*floor(code/4))
let bit2 = supply*(floor(code/4) - 2*floor(code/8))
let bit3 = supply*floor(code/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
save v(p3) v(n3) i(vring) @m.xring.x2.xmt1.msky130_fd_pr__pfet_01v8[id] @m.xring.x2.xmc1.msky130_fd_pr__nfet_01v8[id]
tran 10p 25n
let d = v(p3) - v(n3)
let from = 8n
let until = 25n
.include "$ROOT/bench/lib/frequency.ngspice"
let failures = failures + frequency_failed
if frequency_failed = 0
  let periods = floor((until - first)*frequency)
  let window = first + periods/frequency
  meas tran ring_current avg i(vring) from=$&first to=$&window
  let tuning = abs(@m.xring.x2.xmt1.msky130_fd_pr__pfet_01v8[id])
  let coupling = abs(@m.xring.x2.xmc1.msky130_fd_pr__nfet_01v8[id])
  let through = (tuning + coupling - abs(tuning - coupling))/2
  meas tran tuning_current avg tuning from=$&first to=$&window
  meas tran through_current avg through from=$&first to=$&window
  let currents[0] = ring_current
  let currents[1] = tuning_current
  let currents[2] = through_current
end
destroy all

* idle current with en held low, ring and the rest of the circuit but the clamp
let held = vector(4)*0
let held[2] = 1
alter @ven[pwl] = held
save i(vring) i(vdd)
tran 10p 30n
meas tran idle_ring avg i(vring) from=20n to=30n
meas tran idle_rest avg i(vdd) from=20n to=30n
let currents[3] = idle_ring
let currents[4] = idle_rest
destroy all

if failures = 0
  let code = 0
  while code < 16
    if f_middle[code] > 0
      let mhz = f_middle[code]/1e6
      echo band{$&code}_mhz = $&mhz
    end
    if f_extra[code] > 0
      let extra_mhz = f_extra[code]/1e6
      echo band{$&code}_extra_mhz = $&extra_mhz
    end
    if f_low[code] > 0
      let low_mhz = f_low[code]/1e6
      let high_mhz = f_high[code]/1e6
      echo band{$&code}_low_mhz = $&low_mhz
      echo band{$&code}_high_mhz = $&high_mhz
    end
    let code = code + 1
  end
  let ideal_band = ideal
  let ideal_band_extra = ideal_extra
  let rise_pct = worst_rise
  let fall_pct = worst_fall
  let phase_deg = worst_phase
  let ring_power_mw = -1e3*supply*currents[0]
  let stage_ma = -1e3*currents[0]/3
  let tuning_ua = 1e6*currents[1]
  let through_ua = 1e6*currents[2]
  let idle_ring_ua = -1e6*currents[3]
  let idle_rest_ua = -1e6*currents[4]
  print ideal_band ideal_band_extra rise_pct fall_pct phase_deg
  print ring_power_mw stage_ma tuning_ua through_ua idle_ring_ua idle_rest_ua
end
.endc
.end
