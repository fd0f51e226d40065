{# The effective-capacitance measure, shared by the ceq bench and the tests that run it on networks of
   known answer. The probe source is named vprobe, from node `probe` to ground, with ac 1. #}
* Y = -I(vprobe) / V(probe); Ceq = Im(Y) / omega. The low-frequency value is taken at the sweep's first
* point; fp_meas_hz is where Ceq first falls to half of it; ceq_lf_pf is Ceq at fp_meas_hz / 10.
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let y = -i(vprobe) / v(probe)
let ceq = imag(y) / (2 * pi * real(frequency))
let ceq_dc = ceq[0]
let ceq_half = ceq_dc / 2
meas ac fp_meas_hz when ceq=$&ceq_half fall=1
let f_tenth = fp_meas_hz / 10
meas ac ceq_at_tenth find ceq at=$&f_tenth
let ceq_dc_pf = ceq_dc * 1e12
let ceq_lf_pf = ceq_at_tenth * 1e12
print ceq_dc_pf
print ceq_lf_pf
print fp_meas_hz
