tran {{ "%g"|format(step) }} {{ "%g"|format(stop) }} 0 {{ "%g"|format(step) }}
let output = v(vout)
let times = time
let last = length(times) - 1
let run_end = times[last]

* first sample at or after the code edge, and the first of the tail over which the final value is taken
let edge = 0
while edge < last & times[edge] < {{ "%g"|format(edge_at) }}
  let edge = edge + 1
end
let tail_from = last
while tail_from > edge & times[tail_from - 1] >= {{ "%g"|format(stop - tail) }}
  let tail_from = tail_from - 1
end

* the start is the output at the edge and the final value the trapezoidal mean over the tail, both from the vectors,
* because meas would round them to seven digits
let before = output[edge]
let final = before
if tail_from < last
  let sums = (output[tail_from + 1,last] + output[tail_from,last - 1]) * (times[tail_from + 1,last] - times[tail_from,last - 1]) / 2
  let final = mean(sums) * length(sums) / (times[last] - times[tail_from])
end
let change = final - before
let band = abs(change) * {{ "%g"|format(band) }}

* the change's direction: +1 when the output rises to its final value, -1 when it falls
let direction = 1
if change < 0
  let direction = -1
end

* first sample at or past the middle of the change, where the output has turned towards its final value
let middle = before + change / 2
let crossed = -1
let index = edge
while index <= last
  if (output[index] - middle) * direction >= 0
    let crossed = index
    break
  end
  let index = index + 1
end

* last sample after the edge outside the band around the final value
let settled_at = -1
let index = last
while index > edge
  if abs(output[index] - final) > band
    let settled_at = times[index]
    break
  end
  let index = index - 1
end

* Both excursions are positive in the direction they name, and zero when there is none:
* past_mv is how far the output goes beyond its final value, in the direction of the change, from the edge to the
* end (an overshoot above the final value when it rises, an undershoot below it when it falls);
* dip_mv is how far it first moves the other way beyond its value before the edge, from the edge until it crosses the
* middle of the change (down below the start when it rises, up above the start when it falls).
* start_v is the output at the edge, final_v the final value, and low_v and high_v the least and greatest output from
* the edge to the end.
* A run that stops short, an output that changes by less than {{ "%g"|format(least * 1000) }} mV, never reaches the middle of its
* change, or leaves the band within {{ "%g"|format(hold * 1e6) }} us of the end prints nothing, so every figure fails.
if run_end < {{ "%g"|format(stop - step) }}
  echo "trim_code_step: the run stopped short of the window"
else
  if abs(change) < {{ "%g"|format(least) }}
    echo "trim_code_step: the output changed by less than {{ "%g"|format(least * 1000) }} mV"
  else
    if crossed < 0
      echo "trim_code_step: the output never reached the middle of its change"
    else
      if settled_at < 0 | settled_at > {{ "%g"|format(stop - hold) }}
        echo "trim_code_step: the output did not stay within the band for the last {{ "%g"|format(hold * 1e6) }} us"
      else
        let change_mv = change * 1000
        let past_mv = vecmax((output[edge,last] - final) * direction) * 1000
        if past_mv < 0
          let past_mv = 0
        end
        let dip_mv = vecmax((before - output[edge,crossed]) * direction) * 1000
        if dip_mv < 0
          let dip_mv = 0
        end
        let settle_us = (settled_at - {{ "%g"|format(edge_at) }}) * 1e6
        let start_v = before
        let final_v = final
        let low_v = vecmin(output[edge,last])
        let high_v = vecmax(output[edge,last])
        print change_mv past_mv dip_mv settle_us
        print start_v final_v low_v high_v
      end
    end
  end
end
