* ceq bench, capacitor-multiplier test cell: Im(Y)/omega at N1 (architecture 5). VIN from {vdd}; the
* diode's current drawn from VIN through M4 by an ideal sink scaled by {ibias_scale}; N1 held by the probe
* source at VIN - {{ sizing.operating_point.n1_below_vin_v }} V, the LDO's n1 operating voltage, with ac 1.
Xdut VIN probe NB VSS capmult
VIN VIN 0 {vdd}
VSS VSS 0 0
IM4 NB VSS {{ '{' }}{{ sizing.bias.i_m4_a|sci }}*ibias_scale{{ '}' }}
vprobe probe 0 dc {{ '{' }}vdd-{{ sizing.operating_point.n1_below_vin_v }}{{ '}' }} ac 1
.control
op
{% with points_per_decade=50, f_start="100", f_stop="1g" %}
{% include "ceq_measure.j2" %}
{% endwith %}
.endc
.end
