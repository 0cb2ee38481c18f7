Lowtrio code settling, odd then even mode, VTUNE at mid supply

.include vco.spice
.include fixture.spice

* Code schedule, odd mode: 7 from start-up, then 8, 7, 15 and 0 every 30 ns
* The first change waits 80 ns, because the varactor bias drifts for that
* long after start-up at ss. At 200 ns the mode turns to even with code 7,
* then 8, 7, 15 and 0 follow again. The run stops at 360 ns.
.param edge = 50p

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Enable, prescaler off, tune at mid supply
ven en_drive 0 pwl(0 0 1n {vdd})
ren en_drive en 200
vpresc presc_drive 0 0
rpresc presc_drive presc_en 200
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 500
ctune vtune 0 0.5p

* Mode lines, outer pairs throughout
vouter outer_drive 0 {vdd}
router outer_drive en_outer 200
vinner inner_drive 0 0
rinner inner_drive en_inner 200
vexp exp_drive 0 0
rexp exp_drive sw_exp 200
vodd odd_drive 0 pwl(0 {vdd} 200n {vdd} {200n + edge} 0)
rodd odd_drive sw_odd 200
veven even_drive 0 pwl(0 0 200n 0 {200n + edge} {vdd})
reven even_drive sw_even 200

* Code lines
* Bits 0 to 2 are alike: set in 7 and 15, clear in 8 and 0.
vcode_low code_low_drive 0 pwl(0 {vdd}
+ 80n {vdd} {80n + edge} 0 110n 0 {110n + edge} {vdd} 170n {vdd} {170n + edge} 0
+ 200n 0 {200n + edge} {vdd}
+ 240n {vdd} {240n + edge} 0 270n 0 {270n + edge} {vdd} 330n {vdd} {330n + edge} 0)
rcode0 code_low_drive code0 200
rcode1 code_low_drive code1 200
rcode2 code_low_drive code2 200
vcode3 code3_drive 0 pwl(0 0
+ 80n 0 {80n + edge} {vdd} 110n {vdd} {110n + edge} 0 140n 0 {140n + edge} {vdd}
+ 170n {vdd} {170n + edge} 0
+ 240n 0 {240n + edge} {vdd} 270n {vdd} {270n + edge} 0 300n 0 {300n + edge} {vdd}
+ 330n {vdd} {330n + edge} 0)
rcode3 code3_drive code3 200

* Keep the 5 ps maximum step of the other benches, because the crossing
* interpolation of a coarser step biases a 0.1% frequency reading.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(code_low_drive) v(code3_drive) v(odd_drive)
tran 2p 360n 0 5p
let out = v(outp) - v(outn)
let code_low = v(code_low_drive)
let code3 = v(code3_drive)
let odd = v(odd_drive)
wrdata codes.txt out code_low code3 odd
.endc
.end
