start time of swings that never settle into differential half cycles
.param stop=10.1n

* a pulse that never crosses zero, then an in-phase pair, then a sine that stops at 10 ns
vwave wave 0 pulse(0.2 1.8 1n 100p 100p 0.9n 2n)
vp p 0 pulse(0 1.8 1n 100p 100p 0.9n 2n)
vn n 0 pulse(0 1.8 1n 100p 100p 0.9n 2n)
bburst burst 0 v = (time < {stop} ? 1 : 0) * sin(2*pi*5e8*(time - 1n))
rwave wave 0 1k
rp p 0 1k
rn n 0 1k
rburst burst 0 1k

.control
set num_threads=1
let flat_ns = -1
let flat_failed = -1
let common_ns = -1
let common_failed = -1
let stop_ns = -1
let stop_failed = -1
let from = 0.5n
let until = 20n
let least_swing = 0.45

tran 5p 20n
let d = v(wave)
.include "$ROOT/bench/lib/start_time.ngspice"
let flat_ns = start*1e9
let flat_failed = start_failed

let d = v(p) - v(n)
.include "$ROOT/bench/lib/start_time.ngspice"
let common_ns = start*1e9
let common_failed = start_failed

let d = v(burst)
.include "$ROOT/bench/lib/start_time.ngspice"
let stop_ns = start*1e9
let stop_failed = start_failed

print flat_ns common_ns stop_ns
print flat_failed common_failed stop_failed
.endc
.end
