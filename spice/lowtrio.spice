* Lowtrio top level

.include coil.spice
.include lowtrio_core.spice
.include prescaler.spice

.subckt lowtrio VDD VSS IREF EN EN_OUTER EN_INNER SW_EVEN SW_EXP SW_ODD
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

* Calibration prescaler
xprescaler OUTP OUTN nbias PRESC_EN PRESC VDD VSS prescaler

* Wire load estimates, dropped once drawn
cwire_outp OUTP VSS 15f
cwire_outn OUTN VSS 15f
cwire_nbias nbias VSS 50f
.ends lowtrio
