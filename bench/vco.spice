* Lowtrio with its prescaler cut after the CML divider

.include ../spice/coil.spice
.include ../spice/lowtrio_core.spice

* Benches that hold PRESC_EN low use this top. The idle converter and TSPC
* stages behind the disabled divider load neither the tank nor the buffer,
* but took over a third of each run, so they are left out.
* tests/vco.test keeps every other line equal to spice/lowtrio.spice.
.subckt prescaler_divider CKP CKN NBIAS EN VDD VSS
xdivider CKP CKN qp qn NBIAS EN VDD VSS cml_div2
cwire_qp qp VSS 4f
cwire_qn qn VSS 4f
.ends prescaler_divider

.subckt lowtrio_vco VDD VSS IREF EN EN_OUTER EN_INNER SW_EVEN SW_EXP SW_ODD
+ CODE3 CODE2 CODE1 CODE0 VTUNE PRESC_EN OUTP OUTN PRESC

* Tank
xcoil a1 a2 b1 b2 m coil
xcore a1 a2 b1 b2 m outer inner SW_EVEN SW_EXP SW_ODD
+ CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS lowtrio_core
xtail IREF EN outer inner m nbias VDD VSS tail_mirror

* Pair enables, so that the pins carry no bias current
xenable EN_OUTER EN_INNER outer inner VDD VSS enable_driver

* Output buffer and its matched dummies
xbuffer a1 m OUTP OUTN nbias VDD VSS cml_buffer
xdummy_a2 a2 VDD VSS buffer_dummy
xdummy_b1 b1 VDD VSS buffer_dummy
xdummy_b2 b2 VDD VSS buffer_dummy

* Prescaler divider alone, PRESC left open
xprescaler OUTP OUTN nbias PRESC_EN VDD VSS prescaler_divider

* Wire load estimates, dropped once drawn
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
cwire_nbias nbias VSS 50f
.ends lowtrio_vco
