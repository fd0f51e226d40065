{# Line regulation from the end points. Needs vectors vout_light, vout_heavy, xheavy.ng and xheavy.n1 over a
   dc sweep of VIN from its minimum to its maximum. #}
let last = length(v(vout_light)) - 1
let span_v = {{ (spec.input.max_v - spec.input.min_v)|sci }}
let line_light_mv_v = abs(v(vout_light)[last] - v(vout_light)[0]) / span_v * 1e3
let line_heavy_mv_v = abs(v(vout_heavy)[last] - v(vout_heavy)[0]) / span_v * 1e3
let line_reg_mv_v = max(line_light_mv_v, line_heavy_mv_v)

* The pass gate and n1 at the bottom of the range, 5 mA
let ng_low_heavy_mv = v(xheavy.ng)[0] * 1e3
let n1_low_heavy_mv = v(xheavy.n1)[0] * 1e3
print line_reg_mv_v line_light_mv_v line_heavy_mv_v ng_low_heavy_mv n1_low_heavy_mv
