ideal band of made-up band tables, f = f0/(1 + 0.1 code)
r1 a 0 1k
v1 a 0 1

.control
set num_threads=1
op
let codes = vector(16)
let curve = 1/(1 + 0.1*codes)
let frequencies = 0*vector(16)
let table = 0*vector(16)
let code = 0
let trial = 0
let half = 0
let ideal = -1
let band_failed = 0
let runs = 0
let target = 480e6

* nearest is the code above the last kept trial: 500 and 476 MHz around 480
let table = 1000e6*curve
let frequencies = 0*vector(16)
let code = 0
let trial = 8
let half = 8
let ideal = -1
let runs = 0
while runs < 6
  if trial < 0 or band_failed
    break
  end
  let frequencies[trial] = table[trial]
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
let above_code = ideal
let above_runs = runs
let above_failed = band_failed

* nearest is the last kept trial itself: 500 and 476 MHz around 495
let target = 495e6
let frequencies = 0*vector(16)
let code = 0
let trial = 8
let half = 8
let ideal = -1
let runs = 0
while runs < 6
  if trial < 0 or band_failed
    break
  end
  let frequencies[trial] = table[trial]
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
let kept_code = ideal
let kept_failed = band_failed

* every band above the target
let target = 480e6
let table = 2000e6*curve
let frequencies = 0*vector(16)
let code = 0
let trial = 8
let half = 8
let ideal = -1
let runs = 0
while runs < 6
  if trial < 0 or band_failed
    break
  end
  let frequencies[trial] = table[trial]
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
let fast_code = ideal
let fast_runs = runs
let fast_failed = band_failed

* every band below the target, so code 0 is run last
let table = 400e6*curve
let frequencies = 0*vector(16)
let code = 0
let trial = 8
let half = 8
let ideal = -1
let runs = 0
while runs < 6
  if trial < 0 or band_failed
    break
  end
  let frequencies[trial] = table[trial]
  .include "$ROOT/bench/lib/ideal_band.ngspice"
  let runs = runs + 1
end
let slow_code = ideal
let slow_runs = runs
let slow_failed = band_failed

print above_code above_runs kept_code fast_code fast_runs slow_code slow_runs
print above_failed kept_failed fast_failed slow_failed
.endc
.end
