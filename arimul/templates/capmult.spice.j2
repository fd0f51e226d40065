* Capacitor-multiplier test cell
* After "Design of an LDO with capacitor multiplier", Fig. 1 and eq. (2), in PMOS form.
* Ceq at N1 = (1 + Kx) Cc2 / (1 + s Cc2 / gM4) with Kx = {{ kx }}. VSS is the substrate ring only.
.subckt capmult VIN N1 NB VSS
{% set m4 = dev.M4 %}{% set m8 = dev.M8 %}{% set cc2 = dev.Cc2 %}
* Sense diode and its Kx mirror, sizes in um
XM4 NB NB VIN VIN {{ m4.model }} W={{ m4.w|um }} L={{ m4.l|um }} nf={{ m4.nf }} m={{ m4.m }}
XM8 N1 NB VIN VIN {{ m8.model }} W={{ m8.w|um }} L={{ m8.l|um }} nf={{ m8.nf }} m={{ m8.m }}
* Cc2 with its top plate (first terminal) on NB
XCc2 NB N1 {{ cc2.model }} W={{ cc2.w|um }} L={{ cc2.l|um }} m={{ cc2.m }}
.ends capmult
