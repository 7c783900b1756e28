start time of a sine at 500 MHz whose swing steps from 0.3 to 1
.param full=5n dip=100n

* one half cycle at half swing from dip on
bwave wave 0 v = (time < {full} ? 0.3 : (time > {dip} && time < {dip}+1n ? 0.5 : 1.0)) * sin(2*pi*5e8*(time - 1n))
rwave wave 0 1k

.control
set num_threads=1
let step_ns = -1
let late_ns = -1
let late_failed = -1
let step_swing = -1
let step_held = -1
let step_failed = -1
let below_ns = -1
let above_ns = -1
let dip_ns = -1
let dip_failed = -1
let from = 0.9n
let until = 30n
let least_swing = 0.45

alterparam full=5n
reset
tran 5p 30n
let d = v(wave)
.include "$ROOT/bench/lib/start_time.ngspice"
let step_ns = start*1e9
let step_swing = settled
let step_held = held
let step_failed = start_failed

* the held swing of a unit sine is 2/pi, so a floor just under it passes and one just over it does not
let least_swing = 0.62
.include "$ROOT/bench/lib/start_time.ngspice"
let below_ns = start*1e9
let least_swing = 0.65
.include "$ROOT/bench/lib/start_time.ngspice"
let above_ns = start*1e9
let least_swing = 0.45

* the dip at 12 ns moves the start past it
alterparam dip=12n
reset
tran 5p 30n
let d = v(wave)
.include "$ROOT/bench/lib/start_time.ngspice"
let dip_ns = start*1e9
let dip_failed = start_failed

* a dip in the last whole half cycle means no start within the run
alterparam dip=27n
reset
tran 5p 30n
let d = v(wave)
let until = 29.5n
.include "$ROOT/bench/lib/start_time.ngspice"
let late_ns = start*1e9
let late_failed = start_failed

print step_ns step_swing step_held below_ns above_ns dip_ns late_ns
print step_failed dip_failed late_failed
.endc
.end
