start time of swings with a full peak or a steady shape but too little held swing
.param skew=100p

* a steady 50 mV sine, and in-phase halves of 1.8 V whose skew leaves pulses in p - n
bsmall small 0 v = 0.05*sin(2*pi*5e8*(time - 1n))
vp p 0 pulse(0 1.8 1n 50p 50p 0.9n 2n)
vn n 0 pulse(0.01 1.79 {1n+skew} 50p 50p 0.9n 2n)
rsmall small 0 1k
rp p 0 1k
rn n 0 1k

.control
set num_threads=1
let small_ns = -1
let small_held = -1
let small_failed = -1
let skewed_ns = -1
let skewed_held = -1
let skewed_peak = -1
let skewed_failed = -1
let from = 0.9n
let until = 20n
let least_swing = 0.45

tran 5p 20n
let d = v(small)
.include "$ROOT/bench/lib/start_time.ngspice"
let small_ns = start*1e9
let small_held = held
let small_failed = start_failed

let d = v(p) - v(n)
.include "$ROOT/bench/lib/start_time.ngspice"
let skewed_ns = start*1e9
let skewed_held = held
let skewed_peak = settled
let skewed_failed = start_failed

print small_ns small_held skewed_ns skewed_held skewed_peak
print small_failed skewed_failed
.endc
.end
