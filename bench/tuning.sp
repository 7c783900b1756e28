ninring tuning of all 16 bands at control of 0.2 V, a third of the supply and 1.0 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/spice/delay_cell.spice"
.include "$ROOT/spice/cap_bank.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"
.include "$ROOT/spice/ring.spice"

.param vdd=1.8

* extraction allowance on every ring node, none unless set
* 21.8f is 8% of the 273 fF that a node carries at mid code.
.param allowance=0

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

* enable after 0.5 ns, so every run starts from the held differential state
ven en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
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
cextra_p1 p1 0 {allowance + 1e-18}
cextra_n1 n1 0 {allowance + 1e-18}
cextra_p2 p2 0 {allowance + 1e-18}
cextra_n2 n2 0 {allowance + 1e-18}
cextra_p3 p3 0 {allowance + 1e-18}
cextra_n3 n3 0 {allowance + 1e-18}

.control
set num_threads=1
save v(p3) v(n3)

let supply = @vdd[dc]
let target = 480e6
let f_low = vector(16)
let f_middle = vector(16)
let f_high = vector(16)
let controls = vector(3)
let controls[0] = 0.2
let controls[1] = supply/3
let controls[2] = 1.0

* 48 runs of 25 ns, frequency from 8 ns on
let from = 8n
let until = 25n
let failures = 0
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
  let point = 0
  while point < 3
    let control = controls[point]
    alter vcontrol dc = $&control
    tran 20p 25n
    let d = v(p3) - v(n3)
    .include "$ROOT/bench/lib/frequency.ngspice"
    let failures = failures + frequency_failed
    if point = 0
      let f_low[code] = frequency
    end
    if point = 1
      let f_middle[code] = frequency
    end
    if point = 2
      let f_high[code] = frequency
    end
    destroy all
    let point = point + 1
  end
  let code = code + 1
end

.include "$ROOT/bench/lib/tuning_range.ngspice"
let failures = failures + range_failed
if failures = 0
  print ideal_code rise_pct fall_pct overlap_pct
  let code = 0
  while code < 16
    let low = f_low[code]/1e6
    let middle = f_middle[code]/1e6
    let high = f_high[code]/1e6
    echo band{$&code}_low_mhz = $&low
    echo band{$&code}_mhz = $&middle
    echo band{$&code}_high_mhz = $&high
    let code = code + 1
  end
end
.endc
.end
