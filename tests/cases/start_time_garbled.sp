start time of a swing that is not a number
vwave wave 0 sin(0 1 500meg)
rwave wave 0 1k

.control
set num_threads=1
tran 5p 20n
let from = 0.5n
let until = 20n
let least_swing = 0.45
let d = v(wave)*1e200*1e200
.include "$ROOT/bench/lib/start_time.ngspice"
print start_failed
if start_failed = 0
  print start
end
.endc
.end
