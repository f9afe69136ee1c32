tran {{ step }} {{ edge_at + window }} 0 {{ step }}
meas tran before find v(vout) at={{ edge_at }}
meas tran final avg v(vout) from={{ edge_at + window - 1e-6 }} to={{ edge_at + window }}
meas tran ring_high max v(vout) from={{ edge_at + ring_from }} to={{ edge_at + window }}
meas tran ring_low min v(vout) from={{ edge_at + ring_from }} to={{ edge_at + window }}
let change = before - final
let band = abs(change) * 0.01
let run_end = time[length(time) - 1]

* last time after the edge that the output is outside the band, as vector operations
* because a while loop over the samples takes longer than the transient
let settled_at = -1
if band > 1e-6
  let outside = (abs(v(vout) - final) gt band) and (time gt {{ edge_at }})
  let settled_at = vecmax(outside * time)
end

let dv_mv = change * 1000
let ring_mv = (ring_high - ring_low) * 1000

* a run that stops short gives window figures of the part that ran, without an error
if run_end < {{ edge_at + window - 1e-9 }}
  echo "line_step: the run stopped short of the window"
else
  print dv_mv ring_mv
  if settled_at > 0
    let settle_us = (settled_at - {{ edge_at }}) * 1e6
    print settle_us
  else
    echo "line_step: the output never left the band after the edge"
  end
end
