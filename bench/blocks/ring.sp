ninring_ring: band frequency against vctrl, stage phase and ring power at a forced band
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/delay_cell.spice
.include ../../spice/cap_bank.spice
.include ../../spice/d2s.spice
.include ../../spice/ring.spice
.temp 27

.param vdd=1.8 control=0.6 band=7
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}

* ring on its own supply, converters on another
vdd vdd 0 {vdd}
vconv vconv 0 {vdd}

* control, enable and band through 50 ohm
vctrl ctrl_source 0 {control}
rctrl ctrl_source vctrl 50
ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_source en 50
vb0 b0_source 0 {bit0*vdd}
rb0 b0_source b0 50
vb1 b1_source 0 {bit1*vdd}
rb1 b1_source b1 50
vb2 b2_source 0 {bit2*vdd}
rb2 b2_source b2 50
vb3 b3_source 0 {bit3*vdd}
rb3 b3_source b3 50

xring vctrl en b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 vdd 0 ninring_ring

* converter on the last stage, dummies on the others
xconv p3 n3 clk_out vconv 0 ninring_d2s
xdummy1 p1 n1 dummy1 vconv 0 ninring_d2s
xdummy2 p2 n2 dummy2 vconv 0 ninring_d2s

.control
set num_threads=1
save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) i(vdd)

* results live in the constant plot, so they outlast each run
let freq_low_mhz = -1
let freq_mhz = -1
let freq_high_mhz = -1
let rise_pct = -1
let fall_pct = -1
let phase_error_deg = -1
let power_mw = -1
let worst = 0

* vctrl at 0.2 V, vdd/3 and 1.0 V
let run = 1
while run <= 3
  let supply = @vdd[dc]
  let level = supply/3
  if run = 1
    let level = 0.2
  end
  if run = 3
    let level = 1.0
  end
  alterparam control=$&level
  reset
  tran 5p 45n 0 5p

  * three periods after the start has settled
  let supply = @vdd[dc]
  let half = supply/2
  let first = -1
  let last = -1
  meas tran first when v(p3)=$&half rise=1 td=20n
  meas tran last when v(p3)=$&half rise=4 td=20n
  let frequency = -1
  let mhz = -1
  if first > 0 and last > first
    let frequency = 3/(last - first)
    let mhz = frequency/1e6
  end

  * each stage's n output against 180 degrees after its p output
  let stage = 1
  while stage <= 3
    let rise_p = -1
    let rise_n = -1
    if stage = 1
      meas tran rise_p when v(p1)=$&half rise=1 td=$&first
      meas tran rise_n when v(n1)=$&half rise=1 td=$&rise_p
    end
    if stage = 2
      meas tran rise_p when v(p2)=$&half rise=1 td=$&first
      meas tran rise_n when v(n2)=$&half rise=1 td=$&rise_p
    end
    if stage = 3
      meas tran rise_p when v(p3)=$&half rise=1 td=$&first
      meas tran rise_n when v(n3)=$&half rise=1 td=$&rise_p
    end
    let error = 360
    if frequency > 0 and rise_p > 0 and rise_n > rise_p
      let error = abs(360*(rise_n - rise_p)*frequency - 180)
    end
    if error > worst
      let worst = error
    end
    let stage = stage + 1
  end

  if run = 1
    let freq_low_mhz = mhz
  end
  if run = 2
    let freq_mhz = mhz
    if frequency > 0
      meas tran supply_current avg i(vdd) from=$&first to=$&last
      let power_mw = -1e3*supply*supply_current
    end
  end
  if run = 3
    let freq_high_mhz = mhz
  end
  destroy all
  let run = run + 1
end

* rise to the fast end and fall to the slow end, whichever sign the gain has
if freq_low_mhz > 0 and freq_mhz > 0 and freq_high_mhz > 0
  let fast = freq_low_mhz
  let slow = freq_high_mhz
  if freq_high_mhz > freq_low_mhz
    let fast = freq_high_mhz
    let slow = freq_low_mhz
  end
  let rise_pct = 100*(fast/freq_mhz - 1)
  let fall_pct = 100*(1 - slow/freq_mhz)
end
let phase_error_deg = worst

print freq_low_mhz freq_mhz freq_high_mhz
print rise_pct fall_pct
print phase_error_deg power_mw
.endc
.end
