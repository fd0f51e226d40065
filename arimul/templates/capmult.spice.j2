* The capacitor-multiplier test cell: the LDO's Cc2 multiplier, device for device (architecture 2.2;
* "Design of an LDO with capacitor multiplier", Fig. 1 and eqs. 1-2, in PMOS form). M4 is the diode that
* senses Cc2's current (Rc = 1/gM4); M8 returns Kx = {{ kx }} times it to N1. At N1:
* Ceq = (1 + Kx) Cc2 / (1 + s Cc2 / gM4). VSS is the substrate ring. Sizes in um.
.subckt capmult VIN N1 NB VSS
{% set m4 = dev.M4 %}{% set m8 = dev.M8 %}{% set cc2 = dev.Cc2 %}
XM4 NB NB VIN VIN {{ m4.model }} W={{ m4.w|um }} L={{ m4.l|um }} nf={{ m4.nf }} m={{ m4.m }}
XM8 N1 NB VIN VIN {{ m8.model }} W={{ m8.w|um }} L={{ m8.l|um }} nf={{ m8.nf }} m={{ m8.m }}
* Cc2: top plate (first terminal) on NB, bottom plate (metal3) on N1
XCc2 NB N1 {{ cc2.model }} W={{ cc2.w|um }} L={{ cc2.l|um }} m={{ cc2.m }}
.ends capmult
