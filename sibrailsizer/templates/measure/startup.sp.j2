tran {{ step }} {{ stop }}
meas tran final avg v(vout) from={{ stop - 5e-6 }} to={{ stop }}

* last time the output is more than the band from its final value
let output = v(vout)
let times = time
let index = length(times) - 1
let started_at = -1
while index > 0
  if abs(output[index] - final) > {{ band }}
    let started_at = times[index]
    break
  end
  let index = index - 1
end
let run_end = times[length(times) - 1]
if started_at > 0 & started_at < {{ stop - 5e-6 }} & run_end >= {{ stop - 1e-9 }}
  let start_us = started_at * 1e6
  let vfinal = final
  print start_us vfinal
else
  echo "startup: the output did not settle within the run"
end
