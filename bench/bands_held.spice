Lowtrio bands check, one mode at one code and one tune voltage held from the start

.include vco.spice
.include fixture.spice

* Point
.param mode = 0
.param code = 0
.param tune = 0.2
.param t_stop = 70n
.param max_step = 5p
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Enable, prescaler off
ven en_drive 0 pwl(0 0 1n {vdd})
ren en_drive en 200
vpresc presc_drive 0 0
rpresc presc_drive presc_en 200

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

* Code bits
vcode0 code0_drive 0 {vdd * (code - 2 * floor(code / 2))}
rcode0 code0_drive code0 200
vcode1 code1_drive 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rcode1 code1_drive code1 200
vcode2 code2_drive 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rcode2 code2_drive code2 200
vcode3 code3_drive 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rcode3 code3_drive code3 200

* Tune
vtune_drive tune_drive 0 {tune}
rtune tune_drive vtune 500
ctune vtune 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p $&t_stop 0 $&max_step
let out = v(outp) - v(outn)
wrdata held.txt out
.endc
.end
