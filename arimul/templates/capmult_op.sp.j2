* Capacitor-multiplier operating point at {{ process }}, {{ temp_c }} C, VIN {{ vin }} V
* M4 carries {{ i_m4|sci }} A from an ideal sink and M8's drain sits at {{ v_n1 }} V, as in the ceq bench.
.lib {{ model_lib }} {{ process }}
.temp {{ temp_c }}
vin vin 0 {{ vin }}
xm4 nb nb vin vin {{ m4.model }} w={{ m4.w|um }} l={{ m4.l|um }} nf={{ m4.nf }} m={{ m4.m }}
xm8 n1 nb vin vin {{ m8.model }} w={{ m8.w|um }} l={{ m8.l|um }} nf={{ m8.nf }} m={{ m8.m }}
vn1 n1 0 {{ v_n1 }}
im4 nb 0 {{ i_m4|sci }}
.control
set num_threads=1
op
let gm4_s = @m.xm4.m{{ m4.model }}[gm]
let gds4_s = @m.xm4.m{{ m4.model }}[gds]
* Add the overlap terms to cgg, as the gm/ID tables do
let cgg4_f = @m.xm4.m{{ m4.model }}[cgg] + @m.xm4.m{{ m4.model }}[cgso] + @m.xm4.m{{ m4.model }}[cgdo] + @m.xm4.m{{ m4.model }}[cgbo]
let vsg4_v = v(vin) - v(nb)
print gm4_s
print gds4_s
print cgg4_f
print vsg4_v
.endc
.end
