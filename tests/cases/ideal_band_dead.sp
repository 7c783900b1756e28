ideal band when a trial has no frequency
r1 a 0 1k
v1 a 0 1

.control
set num_threads=1
op
let codes = vector(16)
let table = 1000e6/(1 + 0.1*codes)
let table[12] = 0
let frequencies = 0*vector(16)
let target = 480e6
let code = 0
let trial = 8
let half = 8
let ideal = -1
let band_failed = 0
let runs = 0
while runs < 6
  if trial < 0 or band_failed
    break
  end
  let frequencies[trial] = table[trial]
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
print band_failed
if band_failed = 0
  print ideal
end
.endc
.end
