* Tian's probe: voltage injected, then current injected at the same break
* alter sets the probe without a reset, and sets it back first because the last run may have left it on current
alter vprobe acmag=1
alter iprobe acmag=0
ac dec {{ points }} {{ start }} {{ stop }}
alter vprobe acmag=0
alter iprobe acmag=1
ac dec {{ points }} {{ start }} {{ stop }}
let loop = (ac2.i(vprobe) - ac1.v({{ node }})) / (1 + ac1.v({{ node }}) - ac2.i(vprobe))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let hertz = real(ac2.frequency)
let count = length(loop_db)

* the crossings as vector operations, because a while loop over the points takes longer than both sweeps
let last = count - 1
let steps = vector(last)
let db_before = loop_db[0,last - 1]
let db_after = loop_db[1,last]
let deg_before = loop_deg[0,last - 1]
let deg_after = loop_deg[1,last]
let hertz_before = hertz[0,last - 1]
let hertz_after = hertz[1,last]

* every 0 dB crossing, with a divisor of 1 where there is none so that no step divides by zero
let crossing = ((db_before ge 0) and (db_after lt 0)) or ((db_before lt 0) and (db_after ge 0))
let share = db_before / (crossing * (db_before - db_after) + (1 - crossing))
let margins = 180 + (deg_before + share * (deg_after - deg_before))
let found = mean(crossing) * length(crossing)
let pm_least = vecmin(crossing * margins + (1 - crossing) * 1e9)
let latest = vecmax(crossing * steps)
let ugf_last = hertz_before[latest] + share[latest] * (hertz_after[latest] - hertz_before[latest])

* the first fall of the phase through -180 degrees
let phase_before = deg_before + 180
let phase_after = deg_after + 180
let falling = (phase_before ge 0) and (phase_after lt 0)
let first = vecmin(falling * steps + (1 - falling) * last)
let gm_found = 0
if first < last
  let fall_share = phase_before[first] / (phase_before[first] - phase_after[first])
  let gm_value = -(db_before[first] + fall_share * (db_after[first] - db_before[first]))
  let gm_found = 1
end

* positive feedback or no crossing leaves pm_deg unprinted
let gain_db = loop_db[0]
let sense = real(loop[0])
if found > 0.5 & sense > 0
  let pm_deg = pm_least
  let ugf_hz = ugf_last
  print pm_deg ugf_hz gain_db
else
  echo "lstb: no 0 dB crossing or positive feedback, crossings $&found, loop at the lowest frequency $&sense"
end
if gm_found = 1
  let gm_db = gm_value
  print gm_db
end
