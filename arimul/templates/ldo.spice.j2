* Capacitor-multiplier LDO
* After "Design of an LDO with capacitor multiplier", Fig. 2 and Fig. 6, with a native follower buffer and
* a dynamic-bias sink. Kx = {{ kx }}. Sizes in um.
{% from "ldo_cell.j2" import ldo_cell with context %}
{{ ldo_cell() }}
