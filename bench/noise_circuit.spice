* Whole circuit at code 8 and mid tune for the noise benches

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Enable, prescaler off
ven en_drive 0 pwl(0 0 1n {vdd})
ren en_drive en 200
vlow line_low 0 0
vhigh line_high 0 {vdd}
rpresc line_low presc_en 200

* Code 8 and mid tune
rcode3 line_high code3 200
rcode2 line_low code2 200
rcode1 line_low code1 200
rcode0 line_low code0 200
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 500
ctune vtune 0 0.5p

* Mode lines
vouter outer_drive 0 {vdd * (mode != 1)}
router outer_drive en_outer 200
vinner inner_drive 0 {vdd * (mode == 1)}
rinner inner_drive en_inner 200
veven even_drive 0 {vdd * (mode == 0)}
reven even_drive sw_even 200
vexp exp_drive 0 {vdd * (mode == 1)}
rexp exp_drive sw_exp 200
vodd odd_drive 0 {vdd * (mode == 2)}
rodd odd_drive sw_odd 200
