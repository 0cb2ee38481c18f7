* Whole circuit at code 8 and mid tune for the noise benches

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Enable held high, prescaler off
* EN is high at the operating point, so that .noise sees the tail and the
* pairs biased and the transients start with every bias settled.
ven en_drive 0 {vdd}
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

* Deterministic start
* A current pulse starts the tank and another the divider load, in place
* of the fixture's seeded noise, which a run pair must not carry: a trrandom
* source can stop updating in one run and not in the other. Every corner
* sits at least 10 ps off the 25 ps grid of that noise, so that the drift
* deck, which adds it, keeps it updating.
ikick 0 x1.a1 pwl(0 0 0.51n 0 0.515n 1m 0.535n 1m 0.54n 0)
ikick_load xload.mn xload.mp pwl(0 0 0.51n 0 0.515n 20u 0.535n 20u 0.54n 0)
