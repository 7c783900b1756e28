ninring_prescaler: division from 0.14 GHz up, power at 480 MHz, start from any state
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include ../../spice/prescaler.spice
.temp 27

.param vdd=1.8 fclk=480e6 start=0
.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
.param held=0 count=0

* supplies, the divider on its own
vdd vdd 0 {vdd}
vpre vpre 0 {vdd}

* clock through 50 ohm and a kit inverter, clk_out buffer alongside
* A count above zero stops the source after that many pulses, with clk then held at the inverse of held.
vclk source 0 pulse({held*vdd} {(1-held)*vdd} {0.25/fclk} {min(100p, 0.1/fclk)} {min(100p, 0.1/fclk)} {0.5/fclk-min(100p, 0.1/fclk)} {1/fclk} {count})
rclk source drive 50
xdrive drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xclkout clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
cclk clk 0 2f

xdut clk clk_div4 vpre 0 ninring_prescaler
xload clk_div4 0 0 vdd vdd counter_clock sky130_fd_sc_hd__buf_2

* start state, used when start=1
.ic v(xdut.x1)={start*s1*vdd} v(xdut.y1)={start*s2*vdd} v(xdut.q1)={start*s3*vdd}
+ v(xdut.x2)={start*s4*vdd} v(xdut.y2)={start*s5*vdd} v(xdut.q2)={start*s6*vdd}

.control
set num_threads=1
save v(clk_div4) i(vpre)
let supply = @vdd[dc]
let half = supply/2

* a run passes when three output periods after 12 clock cycles are each four clock periods
* within 2%, each high time lies between 30% and 70% of the period, and the swing is full
let passed = 0
let fmax = 0
let lowest_ok = 0
let power = -1
let failed = 0
let states_failed = 0
foreach f 0.14e9 0.2e9 0.3e9 0.48e9 0.6e9 0.8e9 1.0e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.2e9 2.5e9 2.8e9 3.2e9 3.6e9 4.0e9
  alterparam fclk=$f
  reset
  let period = 1/$f
  let tstop = 32*period
  let tbegin = 12*period
  let tmax = period/100
  tran $&tmax $&tstop
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let f4 = -1
  let top = 0
  let bottom = supply
  meas tran r1 when v(clk_div4)=$&half rise=1 td=$&tbegin
  meas tran r2 when v(clk_div4)=$&half rise=2 td=$&tbegin
  meas tran r3 when v(clk_div4)=$&half rise=3 td=$&tbegin
  meas tran r4 when v(clk_div4)=$&half rise=4 td=$&tbegin
  meas tran f1 when v(clk_div4)=$&half fall=1 td=$&tbegin
  meas tran f2 when v(clk_div4)=$&half fall=2 td=$&tbegin
  meas tran f3 when v(clk_div4)=$&half fall=3 td=$&tbegin
  meas tran f4 when v(clk_div4)=$&half fall=4 td=$&tbegin
  meas tran top max v(clk_div4) from=$&tbegin to=$&tstop
  meas tran bottom min v(clk_div4) from=$&tbegin to=$&tstop
  let ok = 1
  if r1 < 0 or r4 < 0 or f4 < 0
    let ok = 0
  end
  if f1 < r1
    let f1 = f2
    let f2 = f3
    let f3 = f4
  end
  if abs(r2-r1-4*period) > 0.08*period or abs(r3-r2-4*period) > 0.08*period or abs(r4-r3-4*period) > 0.08*period
    let ok = 0
  end
  if abs(f1-r1-2*period) > 0.8*period or abs(f2-r2-2*period) > 0.8*period or abs(f3-r3-2*period) > 0.8*period
    let ok = 0
  end
  if top < 0.9*supply or bottom > 0.1*supply
    let ok = 0
  end
  if ok = 0
    let failed = failed + 1
  end
  if failed = 0
    let fmax = $f
  end
  if $f = 0.14e9
    let lowest_ok = ok
  end
  if $f = 0.48e9
    meas tran supply_current avg i(vpre) from=$&r1 to=$&r3
    let power = -supply*supply_current
  end
  destroy all
end

let divides_at_140mhz = lowest_ok
let fmax_ghz = fmax/1e9
let power_mw = power*1e3

* every start state of the six storage nodes at 480 MHz
alterparam fclk=480e6
alterparam start=1
let period = 1/480e6
let tstop = 20*period
let tbegin = 6*period
let tmax = period/100
let state = 0
while state < 64
  let b1 = floor(state/32) % 2
  let b2 = floor(state/16) % 2
  let b3 = floor(state/8) % 2
  let b4 = floor(state/4) % 2
  let b5 = floor(state/2) % 2
  let b6 = state % 2
  alterparam s1=$&b1
  alterparam s2=$&b2
  alterparam s3=$&b3
  alterparam s4=$&b4
  alterparam s5=$&b5
  alterparam s6=$&b6
  reset
  tran $&tmax $&tstop
  let r1 = -1
  let r3 = -1
  meas tran r1 when v(clk_div4)=$&half rise=1 td=$&tbegin
  meas tran r3 when v(clk_div4)=$&half rise=3 td=$&tbegin
  if r1 < 0 or r3 < 0
    let states_failed = states_failed + 1
  else
    if abs(r3-r1-8*period) > 0.04*period
      let states_failed = states_failed + 1
    end
  end
  destroy all
  let state = state + 1
end
let start_states_failed = states_failed

* supply for 1 s with the clock stopped, after ten cycles at 480 MHz
alterparam start=0
alterparam count=10
let stopped_high_ua = -1
let stopped_low_ua = -1
foreach level 0 1
  alterparam held=$level
  reset
  tran 1m 1
  meas tran stopped_current avg i(vpre) from=0.9 to=1
  if $level = 0
    let stopped_high_ua = -1e6*stopped_current
  else
    let stopped_low_ua = -1e6*stopped_current
  end
  destroy all
end

print divides_at_140mhz fmax_ghz power_mw start_states_failed
print stopped_high_ua stopped_low_ua
.endc
.end
