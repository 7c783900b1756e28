ninring phase noise at 1 MHz offset, an estimate from .noise of one delay cell
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$ROOT/spice/delay_cell.spice"
.include "$ROOT/spice/cap_bank.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/ring.spice"

* The sparse solver is chosen because KLU gives wrong .noise results.
.options sparse

.param vdd=1.8

vdd vdd 0 {vdd}

* control and band code through 50 ohm, shared by the ring and the cell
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

* ring for the slope at the crossing, enabled at 0.5 ns
ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
ren en_source en 50
xring vctrl en b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 vdd 0 ninring_ring
xconv p3 n3 clk_out vdd 0 ninring_d2s
xdummy1 p1 n1 spare1 vdd 0 ninring_d2s
xdummy2 p2 n2 spare2 vdd 0 ninring_d2s
cw_clk clk_out 0 5f

* cell under test, both inputs at the trip point
* Its outputs carry what a ring node carries, except the start devices, which
* are held off and add a few percent to the node capacitance.
vbias bias_source 0 dc {vdd/2} ac 1
rbias bias_source bias 50
xcell bias bias outp outn vctrl vdd 0 ninring_delay_cell
xbank_outp outp b0 b1 b2 b3 vdd 0 ninring_cap_bank
xbank_outn outn b0 b1 b2 b3 vdd 0 ninring_cap_bank
xconv_out outp outn spare_out vdd 0 ninring_d2s
cw_outp outp 0 4f
cw_outn outn 0 4f

* two more cells as its load
xnext outp outn p_next n_next vctrl vdd 0 ninring_delay_cell
xbank_p_next p_next b0 b1 b2 b3 vdd 0 ninring_cap_bank
xbank_n_next n_next b0 b1 b2 b3 vdd 0 ninring_cap_bank
xconv_next p_next n_next spare_next vdd 0 ninring_d2s
cw_p_next p_next 0 4f
cw_n_next n_next 0 4f
xlast p_next n_next p_last n_last vctrl vdd 0 ninring_delay_cell
xbank_p_last p_last b0 b1 b2 b3 vdd 0 ninring_cap_bank
xbank_n_last n_last b0 b1 b2 b3 vdd 0 ninring_cap_bank
xconv_last p_last n_last spare_last vdd 0 ninring_d2s
cw_p_last p_last 0 4f
cw_n_last n_last 0 4f

.control
set num_threads=1
save v(p3) v(n3) v(bias) v(outp) v(outn)

let supply = @vdd[dc]
let target = 480e6

* band nearest 480 MHz, walked from band 8 towards the target
let code = 8
let chosen = -1
let direction = 1
let last_frequency = 0
let last_slope = 0
let frequency = 0
let edge_slope = 0
let failures = 0
let step = 0
while step < 16
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*floor(code/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  tran 10p 18n
  let d = v(p3) - v(n3)
  let from = 6n
  let until = 18n
  .include "$ROOT/bench/lib/frequency.ngspice"
  let failures = failures + frequency_failed

  * rate of d between -10% and +10% of the supply, on a rising edge
  let low_level = -0.1*supply
  let high_level = 0.1*supply
  let anchor = -1
  let edge_time = -1
  meas tran anchor when d=0 fall=1 td=$&from
  meas tran edge_time trig d val=$&low_level rise=1 td=$&anchor targ d val=$&high_level rise=1 td=$&anchor
  let edge_slope = 0
  if edge_time > 0
    let edge_slope = (high_level - low_level)/edge_time
  else
    let failures = failures + 1
    echo "Error: slope: no rising edge of d after $&from s"
  end
  destroy all

  if step = 0
    if frequency < target
      let direction = -1
    end
  else
    if (frequency - target)*(last_frequency - target) le 0
      let chosen = code
      let ring_frequency = frequency
      let slope = edge_slope
      if abs(last_frequency - target) < abs(frequency - target)
        let chosen = code + direction
        let ring_frequency = last_frequency
        let slope = last_slope
      end
      break
    end
  end
  let last_frequency = frequency
  let last_slope = edge_slope
  let code = code + direction
  if code < 0 or code > 15
    let chosen = code - direction
    let ring_frequency = frequency
    let slope = edge_slope
    break
  end
  let step = step + 1
end

* trip point of the cell at the chosen band
let code = chosen
let bit0 = supply*(code - 2*floor(code/2))
let bit1 = supply*(floor(code/2) - 2*floor(code/4))
let bit2 = supply*(floor(code/4) - 2*floor(code/8))
let bit3 = supply*floor(code/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
let trip = -1
let noise_rms = 0
dc vbias 0 $&supply 1m
let gap = v(outp) - v(bias)
meas dc trip find v(bias) when gap=0
if trip < 0
  let failures = failures + 1
  echo "Error: trip: the cell output never meets its input"
end
alter vbias dc = $&trip
destroy all

* differential output noise from the offset up
* At the trip point the noise bandwidth of the node is a few tens of MHz, far
* below the edge rate, so the integrated noise and the estimate err high.
save all
noise v(outp,outn) vbias dec 20 1meg 100g
let noise_rms = onoise_total
setplot const

* Silent transistors would leave only the bias resistor, whose noise is common
* to both outputs and cancels. The floor of 20 uV is kT/C of 10 pF.
if noise_rms < 20e-6
  let failures = failures + 1
  echo "Error: noise: $&noise_rms V at the cell outputs, the transistors make no noise"
end

* L(offset) = f0^3*2*stages*(noise_rms/slope)^2/offset^2
let stages = 3
let f0 = target
let offset = 1e6
.include "$ROOT/bench/lib/phase_noise.ngspice"
let failures = failures + pn_failed

if failures = 0
  let pn_1mhz_dbc = pn
  let noise_uv = noise_rms*1e6
  let slope_v_per_ns = slope*1e-9
  let trip_v = trip
  let noise_band = chosen
  let noise_band_mhz = ring_frequency/1e6
  print pn_1mhz_dbc noise_uv slope_v_per_ns trip_v noise_band noise_band_mhz
end
.endc
.end
