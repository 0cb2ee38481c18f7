Lowtrio core with the coil model, every mode at code 0 and code 15

.include ../spice/coil.spice
.include ../build/xschem/tail_mirror.spice
.include ../spice/lowtrio_core.spice

* Mode segments of 80 ns, code 0 for the first half and code 15 for the second
.param t_mode = 80n
.param edge = 100p

xcore a1 a2 b1 b2 m en_outer en_inner sw_even sw_exp sw_odd
+ code0 code1 code2 code3 vtune vdd 0 lowtrio_core
xcoil a1 a2 b1 b2 m coil
xtail iref en en_outer en_inner m nbias vdd 0 tail_mirror

* Supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref iref 0 dc 100u
rref iref 0 2meg

* Seeded tank noise, sized as in the whole-circuit fixture
.param noise_step = 25p
.param noise_sigma = 1.8u
inoise_a1 0 a1 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_a2 0 a2 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_b1 0 b1 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise_b2 0 b2 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* Enable, tune at mid supply
ven en_drive 0 pwl(0 0 1n {vdd})
ren en_drive en 200
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 500
ctune vtune 0 0.5p

* Code 0, then 15, in every mode
vcode code_drive 0 pulse(0 {vdd} {t_mode / 2} {edge} {edge} {t_mode / 2 - edge} {t_mode})
rcode0 code_drive code0 200
rcode1 code_drive code1 200
rcode2 code_drive code2 200
rcode3 code_drive code3 200

* Mode lines: even, expansion, odd
vouter outer_drive 0 pwl(0 {vdd} {t_mode} {vdd} {t_mode + edge} 0 {2 * t_mode} 0 {2 * t_mode + edge} {vdd})
router outer_drive en_outer 200
vinner inner_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd} {2 * t_mode} {vdd} {2 * t_mode + edge} 0)
rinner inner_drive en_inner 200
veven even_drive 0 pwl(0 {vdd} {t_mode} {vdd} {t_mode + edge} 0)
reven even_drive sw_even 200
vexp exp_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd} {2 * t_mode} {vdd} {2 * t_mode + edge} 0)
rexp exp_drive sw_exp 200
vodd odd_drive 0 pwl(0 0 {2 * t_mode} 0 {2 * t_mode + edge} {vdd})
rodd odd_drive sw_odd 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a1) v(a2) v(b1)
tran 2p 240n 0 5p
let a1_a2 = v(a1) - v(a2)
let a1_b1 = v(a1) - v(b1)
wrdata core.txt a1_a2 a1_b1
.endc
.end
