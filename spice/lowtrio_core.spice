* Lowtrio oscillator core

.subckt lowtrio_core A1 A2 B1 B2 CM EN_OUTER EN_INNER SW_EVEN SW_EXP SW_ODD
+ CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS

* Outer pairs, on in even and odd mode
xpair_a A1 A2 CM EN_OUTER VSS negm_pair
xpair_b B1 B2 CM EN_OUTER VSS negm_pair

* Inner pairs, on in expansion mode
xpair_1 A1 B1 CM EN_INNER VSS negm_pair
xpair_2 A2 B2 CM EN_INNER VSS negm_pair

* Mode switches
xeven_1 A1 B2 SW_EVEN VSS mode_switch
xeven_2 A2 B1 SW_EVEN VSS mode_switch
xexp_a A1 A2 SW_EXP VSS mode_switch
xexp_b B1 B2 SW_EXP VSS mode_switch
xodd_1 A1 B1 SW_ODD VSS mode_switch
xodd_2 A2 B2 SW_ODD VSS mode_switch

* Capacitor bank quarters
xbank_a1 A1 CODE0 CODE1 CODE2 CODE3 VDD VSS cap_bank
xbank_a2 A2 CODE0 CODE1 CODE2 CODE3 VDD VSS cap_bank
xbank_b1 B1 CODE0 CODE1 CODE2 CODE3 VDD VSS cap_bank
xbank_b2 B2 CODE0 CODE1 CODE2 CODE3 VDD VSS cap_bank

* Varactors
xvar_a1 A1 VTUNE VDD VSS varactor
xvar_a2 A2 VTUNE VDD VSS varactor
xvar_b1 B1 VTUNE VDD VSS varactor
xvar_b2 B2 VTUNE VDD VSS varactor

.ends lowtrio_core
