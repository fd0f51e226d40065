{# Load-step figures. Needs v(vout_step) over a transient with the edges at up_s and down_s. #}
meas tran vout_before_up_v find v(vout_step) at={{ bench.up_s|sci }}
meas tran vout_min_v min v(vout_step) from={{ bench.up_s|sci }} to={{ bench.down_s|sci }}
meas tran vout_before_down_v find v(vout_step) at={{ bench.down_s|sci }}
meas tran vout_max_v max v(vout_step) from={{ bench.down_s|sci }} to={{ bench.stop_s|sci }}
let undershoot_mv = (vout_before_up_v - vout_min_v) * 1e3
let overshoot_mv = (vout_max_v - vout_before_down_v) * 1e3

* Settling after the rising edge: the last time VOUT leaves the band about its value before the falling edge
let band_v = {{ bench.settle_band_v|sci }}
let outside = abs(v(vout_step) - vout_before_down_v) * (time gt {{ bench.up_s|sci }}) * (time lt {{ bench.down_s|sci }})
if vecmax(outside) > band_v
  meas tran settle_end_s when outside=$&band_v fall=last from={{ bench.up_s|sci }} to={{ bench.down_s|sci }}
  let settle_us = (settle_end_s - {{ bench.up_s|sci }}) * 1e6
else
  let settle_us = 0
end
print undershoot_mv overshoot_mv settle_us vout_before_up_v vout_min_v
