{# Quiescent current and output errors. Needs the operating point of LDOs noload, light and heavy, each on its
   own supply vin_TAG, and VREF. #}
* Quiescent current: all of VIN at no load, bias included
let iq_ua = -i(vin_noload) * 1e6

* Output errors against the target
let vout_err_pct = abs(v(vout_light) - {{ spec.output.v|sci }}) / {{ spec.output.v|sci }} * 100
let vout_noload_err_pct = abs(v(vout_noload) - {{ spec.output.v|sci }}) / {{ spec.output.v|sci }} * 100
let vout_noload_v = v(vout_noload)
let vout_light_v = v(vout_light)
let vout_heavy_v = v(vout_heavy)
let offset_mv = (v(xlight.fb) - v(vref)) * 1e3
print iq_ua vout_err_pct vout_noload_err_pct vout_noload_v vout_light_v vout_heavy_v offset_mv
