ninring bank: lowest bottom plate of an off unit, band 8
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
let supply = @vdd[dc]
alter vb3 dc = $&supply

* bits 0 to 2 off, lowest plate over the last 20 of 40 ns at both ends of the control range
let lowest = vector(2)*0 + 10
foreach control 0.2 1.0
  alter vcontrol dc = $control
  save v(xring.xbank_p1.bot0) v(xring.xbank_p1.bot1) v(xring.xbank_p1.bot2)
  tran 5p 40n
  meas tran plate0 min v(xring.xbank_p1.bot0) from=20n to=40n
  meas tran plate1 min v(xring.xbank_p1.bot1) from=20n to=40n
  meas tran plate2 min v(xring.xbank_p1.bot2) from=20n to=40n
  if plate0 < lowest[0]
    let lowest[0] = plate0
  end
  if plate1 < lowest[0]
    let lowest[0] = plate1
  end
  if plate2 < lowest[0]
    let lowest[0] = plate2
  end
  destroy all
end
let plate_min_v = lowest[0]
print plate_min_v
.endc
.end
