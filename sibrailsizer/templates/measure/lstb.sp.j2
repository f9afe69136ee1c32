* Tian's probe: voltage injected, then current injected at the same break
ac dec {{ points }} {{ start }} {{ stop }}
alterparam vac=0
alterparam iac=1
reset
ac dec {{ points }} {{ start }} {{ stop }}
let loop = (ac2.i(vprobe) - ac1.v({{ node }})) / (1 + ac1.v({{ node }}) - ac2.i(vprobe))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let hertz = real(ac2.frequency)
let count = length(loop_db)

* least margin over every 0 dB crossing
let found = 0
let pm_least = 1e9
let ugf_last = 0
let gm_found = 0
let index = 1
while index < count
  let before = loop_db[index - 1]
  let after = loop_db[index]
  if (before >= 0 & after < 0) | (before < 0 & after >= 0)
    let share = before / (before - after)
    let phase = loop_deg[index - 1] + share * (loop_deg[index] - loop_deg[index - 1])
    let margin = 180 + phase
    let found = found + 1
    let ugf_last = hertz[index - 1] + share * (hertz[index] - hertz[index - 1])
    if margin < pm_least
      let pm_least = margin
    end
  end
  let phase_before = loop_deg[index - 1] + 180
  let phase_after = loop_deg[index] + 180
  if gm_found = 0 & phase_before >= 0 & phase_after < 0
    let share = phase_before / (phase_before - phase_after)
    let gm_value = -(loop_db[index - 1] + share * (loop_db[index] - loop_db[index - 1]))
    let gm_found = 1
  end
  let index = index + 1
end

* positive feedback or no crossing leaves pm_deg unprinted
let gain_db = loop_db[0]
let sense = real(loop[0])
if found > 0 & sense > 0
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
