{# Effective-capacitance measure
   The ceq bench and the measure's own tests include it. They must name the probe source vprobe, from node
   probe to ground, with ac 1. #}
* Take Ceq = Im(Y) / omega with Y = -I(vprobe) / V(probe)
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let y = -i(vprobe) / v(probe)
let ceq = imag(y) / (2 * pi * real(frequency))
* Find where Ceq first falls to half its first point
let ceq_dc = ceq[0]
let ceq_half = ceq_dc / 2
meas ac fp_meas_hz when ceq=$&ceq_half fall=1
* Read Ceq at a tenth of that frequency
let f_tenth = fp_meas_hz / 10
meas ac ceq_at_tenth find ceq at=$&f_tenth
* Print the figures
let ceq_dc_pf = ceq_dc * 1e12
let ceq_lf_pf = ceq_at_tenth * 1e12
print ceq_dc_pf
print ceq_lf_pf
print fp_meas_hz
