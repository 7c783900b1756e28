ninring_d2s: duty cycle and power on a three-stage drive, with phase skew and the ends of the ring's range
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include ../../spice/d2s.spice
.include ../../spice/prescaler.spice
.temp 27
.options noinit

.param vdd=1.8 fclk=480e6 skew=0
.param period={1/fclk} edge=100p width={0.5/fclk-100p} step={1/(6*fclk)}

* supplies, the converters on their own
vdd vdd 0 {vdd}
vconv vconv 0 {vdd}

* ring stand-in: antiphase pulses through 50 ohm and kit inverters, one pair per stage
* The 25 fF per node gives the inverters ring-like edges, slower rising than falling.
vp1 sp1 0 pulse(0 {vdd} {period} {edge} {edge} {width} {period})
vn1 sn1 0 pulse({vdd} 0 {period} {edge} {edge} {width} {period})
vp2 sp2 0 pulse(0 {vdd} {period+step} {edge} {edge} {width} {period})
vn2 sn2 0 pulse({vdd} 0 {period+step} {edge} {edge} {width} {period})
vp3 sp3 0 pulse(0 {vdd} {period+2*step} {edge} {edge} {width} {period})
vn3 sn3 0 pulse({vdd} 0 {period+2*step+skew} {edge} {edge} {width} {period})
rp1 sp1 gp1 50
rn1 sn1 gn1 50
rp2 sp2 gp2 50
rn2 sn2 gn2 50
rp3 sp3 gp3 50
rn3 sn3 gn3 50
xip1 gp1 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
xin1 gn1 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_2
xip2 gp2 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
xin2 gn2 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_2
xip3 gp3 0 0 vdd vdd p3 sky130_fd_sc_hd__inv_2
xin3 gn3 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_2
cp1 p1 0 25f
cn1 n1 0 25f
cp2 p2 0 25f
cn2 n2 0 25f
cp3 p3 0 25f
cn3 n3 0 25f

* converter on the last stage, dummies on the others
xd2s p3 n3 out vconv 0 ninring_d2s
xdummy1 p1 n1 spare1 vconv 0 ninring_d2s
xdummy2 p2 n2 spare2 vconv 0 ninring_d2s

* loads: clk_out buffer and the prescaler
xclkout out 0 0 vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4
xprescaler out clk_div4 vdd 0 ninring_prescaler
xcounter clk_div4 0 0 vdd vdd counter_clock sky130_fd_sc_hd__buf_2
cout out 0 2f

.control
set num_threads=1
save v(out) v(clk_out) v(p3) v(n3) i(vconv)
let duty_pct = -1
let clk_out_duty_pct = -1
let power_mw = -1
let input_rise_ps = -1
let input_fall_ps = -1
let duty_late_pct = -1
let late_rise_shift_ps = 0
let late_fall_shift_ps = 0
let duty_early_pct = -1
let early_rise_shift_ps = 0
let early_fall_shift_ps = 0
let duty_150_pct = -1
let clk_out_duty_150_pct = -1
let duty_top_pct = -1
let clk_out_duty_top_pct = -1
let rise_nominal = 0
let p3_duty_pct = -1
let crossing_duty_pct = -1
let fall_nominal = 0

* fastest ring, 1.53 GHz at ff and 85 °C, lowered to 600 MHz at ss and -40 °C, where the ring stays under 540 MHz
let top_frequency = 1530e6

* runs: 480 MHz, 480 MHz with n3 20 ps late and 20 ps early, then the slowest and fastest ring
let run = 1
while run <= 5
  let frequency = 480e6
  let delay = 0
  if run = 2
    let delay = 20e-12
  end
  if run = 3
    let delay = -20e-12
  end
  if run = 4
    let frequency = 150e6
  end
  if run = 5
    let frequency = top_frequency
  end
  alterparam fclk=$&frequency
  alterparam skew=$&delay
  reset
  let period = 1/frequency
  let tbegin = 10*period
  let tstop = 18*period
  let tmax = period/200
  tran $&tmax $&tstop
  let supply = @vdd[dc]
  let half = supply/2

  * duty over five whole periods at out, clk_out, p3 alone and the p3 and n3 crossings
  let differential = v(p3) - v(n3) + half
  foreach node out clk_out p3 differential
    let r1 = -1
    let r2 = -1
    let r3 = -1
    let r4 = -1
    let r5 = -1
    let r6 = -1
    let f1 = -1
    let f2 = -1
    let f3 = -1
    let f4 = -1
    let f5 = -1
    let f6 = -1
    meas tran r1 when $node=$&half rise=1 td=$&tbegin
    meas tran r2 when $node=$&half rise=2 td=$&tbegin
    meas tran r3 when $node=$&half rise=3 td=$&tbegin
    meas tran r4 when $node=$&half rise=4 td=$&tbegin
    meas tran r5 when $node=$&half rise=5 td=$&tbegin
    meas tran r6 when $node=$&half rise=6 td=$&tbegin
    meas tran f1 when $node=$&half fall=1 td=$&tbegin
    meas tran f2 when $node=$&half fall=2 td=$&tbegin
    meas tran f3 when $node=$&half fall=3 td=$&tbegin
    meas tran f4 when $node=$&half fall=4 td=$&tbegin
    meas tran f5 when $node=$&half fall=5 td=$&tbegin
    meas tran f6 when $node=$&half fall=6 td=$&tbegin
    if f1 < r1
      let high = (f2-r1) + (f3-r2) + (f4-r3) + (f5-r4) + (f6-r5)
    else
      let high = (f1-r1) + (f2-r2) + (f3-r3) + (f4-r4) + (f5-r5)
    end
    let duty_$node = 100*high/(r6-r1)
    if r1 < 0 or r2 < 0 or r3 < 0 or r4 < 0 or r5 < 0 or r6 < 0
      let duty_$node = -1
    end
    if f1 < 0 or f2 < 0 or f3 < 0 or f4 < 0 or f5 < 0 or f6 < 0
      let duty_$node = -1
    end
    let rise_$node = r1
    let fall_$node = f1
  end

  if run = 1
    let duty_pct = duty_out
    let clk_out_duty_pct = duty_clk_out
    let p3_duty_pct = duty_p3
    let crossing_duty_pct = duty_differential
    meas tran converter_current avg i(vconv) from=$&r1 to=$&r6
    let power_mw = -1e3*supply*converter_current
    let rise_nominal = rise_out
    let fall_nominal = fall_out
    let low = 0.1*supply
    let high = 0.9*supply
    meas tran p3_lo when v(p3)=$&low rise=1 td=$&tbegin
    meas tran p3_hi when v(p3)=$&high rise=1 td=$&p3_lo
    meas tran p3_fhi when v(p3)=$&high fall=1 td=$&tbegin
    meas tran p3_flo when v(p3)=$&low fall=1 td=$&p3_fhi
    let input_rise_ps = 1e12*(p3_hi-p3_lo)
    let input_fall_ps = 1e12*(p3_flo-p3_fhi)
  end
  if run = 2
    let duty_late_pct = duty_out
    let late_rise_shift_ps = 1e12*(rise_out-rise_nominal)
    let late_fall_shift_ps = 1e12*(fall_out-fall_nominal)
  end
  if run = 3
    let duty_early_pct = duty_out
    let early_rise_shift_ps = 1e12*(rise_out-rise_nominal)
    let early_fall_shift_ps = 1e12*(fall_out-fall_nominal)
  end
  if run = 4
    let duty_150_pct = duty_out
    let clk_out_duty_150_pct = duty_clk_out
  end
  if run = 5
    let duty_top_pct = duty_out
    let clk_out_duty_top_pct = duty_clk_out
  end
  destroy all
  let run = run + 1
end

print duty_pct clk_out_duty_pct power_mw
print input_rise_ps input_fall_ps p3_duty_pct crossing_duty_pct
print duty_late_pct late_rise_shift_ps late_fall_shift_ps
print duty_early_pct early_rise_shift_ps early_fall_shift_ps
let top_mhz = top_frequency/1e6
print duty_150_pct clk_out_duty_150_pct top_mhz duty_top_pct clk_out_duty_top_pct
.endc
.end
