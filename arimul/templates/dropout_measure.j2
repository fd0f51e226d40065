{# Dropout search. Needs vectors vout_heavy and xheavy.ng over a dc sweep of VIN, and vout_top_v. #}
let vout_target = vout_top_v * {{ 1 - bench.drop_fraction }}
meas dc vin_dropout_v when v(vout_heavy)=$&vout_target cross=last
meas dc ng_dropout_v find v(xheavy.ng) when v(vout_heavy)=$&vout_target cross=last
let dropout_mv = (vin_dropout_v - vout_target) * 1e3
let ng_dropout_mv = ng_dropout_v * 1e3
print vout_top_v dropout_mv ng_dropout_mv
