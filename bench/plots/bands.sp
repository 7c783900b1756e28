ninring frequency of all 16 bands against control from 0.2 to 1.0 V, extracted core
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/build/extracted/ninring_ring.spice"
.include "$ROOT/spice/d2s.spice"
.include "$ROOT/spice/prescaler.spice"

.temp 27
.param vdd=1.8

vdd vdd 0 {vdd}

* control and band code through 50 ohm
vcontrol control 0 0.2
rcontrol control vctrl 50
vb0 b0_source 0 0
rb0 b0_source b0 50
vb1 b1_source 0 0
rb1 b1_source b1 50
vb2 b2_source 0 0
rb2 b2_source b2 50
vb3 b3_source 0 0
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

.control
set num_threads=1
save v(p3) v(n3)

let supply = @vdd[dc]

* 16 bands at 9 control points, 25 ns each, frequency from 8 ns on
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
  while point < 9
    let control = 0.2 + 0.1*point
    let millivolts = 200 + 100*point
    alter vcontrol dc = $&control
    tran 10p 25n
    let d = v(p3) - v(n3)
    .include "$ROOT/bench/lib/frequency.ngspice"
    let failures = failures + frequency_failed
    let megahertz = frequency/1e6
    echo band{$&code}_at_{$&millivolts}mv_mhz = $&megahertz
    destroy all
    let point = point + 1
  end
  let code = code + 1
end
print failures
.endc
.end
