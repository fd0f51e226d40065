* Capacitor-multiplier Ceq testbench
Xdut VIN probe NB VSS capmult
VIN VIN 0 {vdd}
VSS VSS 0 0

* Sink the diode current, scaled per corner
IM4 NB VSS {{ '{' }}{{ sizing.bias.i_m4_a|sci }}*ibias_scale{{ '}' }}
* Hold N1 at the LDO's n1 voltage, VIN - {{ sizing.operating_point.n1_below_vin_v }} V, with ac 1
vprobe probe 0 dc {{ '{' }}vdd-{{ sizing.operating_point.n1_below_vin_v }}{{ '}' }} ac 1
.control
op
{% with points_per_decade=50, f_start="100", f_stop="1g" %}
{% include "ceq_measure.j2" %}
{% endwith %}
.endc
.end
