ninring delay-cell study: start from the in-phase mode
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

* both outputs of every stage equal at the start, enable already high
.ic v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0

.control
set num_threads=1

* band, rewritten by the study script
let code = 7

let supply = @vdd[dc]
let threshold = supply/2
let failures = 0
let bit0 = supply*(code - 2*floor(code/2))
let bit1 = supply*(floor(code/2) - 2*floor(code/4))
let bit2 = supply*(floor(code/4) - 2*floor(code/8))
let bit3 = supply*floor(code/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3
let high = vector(4)*0
let high[1] = supply
let high[2] = 1
let high[3] = supply
alter @ven[pwl] = high

* worst departure from antiphase between 25 and 35 ns, at both ends of the control range
let worst = 0
foreach control 0.2 1.0
  alter vcontrol dc = $control
  save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
  tran 10p 35n
  let from = 25n
  let until = 35n
  foreach stage 1 2 3
    let p = v(p$stage)
    let n = v(n$stage)
    .include "$ROOT/bench/lib/phase_error.ngspice"
    let failures = failures + phase_failed
    if departure > worst
      let worst = departure
    end
  end
  destroy all
end

if failures = 0
  let inphase_deg = worst
  print inphase_deg
end
.endc
.end
