tran {{ step }} {{ stop }} 0 {{ step }}
meas tran before_rise find v(vout) at={{ rise_at }}
meas tran least min v(vout) from={{ rise_at }} to={{ fall_at }}
meas tran before_fall find v(vout) at={{ fall_at }}
meas tran most max v(vout) from={{ fall_at }} to={{ stop }}
let undershoot_mv = (before_rise - least) * 1000
let overshoot_mv = (most - before_fall) * 1000
let run_end = time[length(time) - 1]

* a run that stops short gives window figures of the part that ran, without an error
if run_end < {{ stop - step }}
  echo "load_step: the run stopped short of the window"
else
  print undershoot_mv overshoot_mv
end
