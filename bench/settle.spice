Lowtrio settling after enable and after each of the six mode changes

.include vco.spice
.include fixture.spice

* Enable at 10 ns in even mode, then expansion, odd, even, odd, expansion, even every 80 ns
.param edge = 100p
.csparam enable_high = {vdd}

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Enable, prescaler off, code 8, tune at mid supply
ven en_drive 0 pwl(0 0 10n 0 {10n + edge} {vdd})
ren en_drive en 200
vpresc presc_drive 0 0
rpresc presc_drive presc_en 200
vcode3 code3_drive 0 {vdd}
rcode3 code3_drive code3 200
vcode_low code_low 0 0
rcode2 code_low code2 200
rcode1 code_low code1 200
rcode0 code_low code0 200
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 500
ctune vtune 0 0.5p

* Mode lines
vouter outer_drive 0 pwl(0 {vdd} 90n {vdd} {90n + edge} 0 170n 0 {170n + edge} {vdd}
+ 410n {vdd} {410n + edge} 0 490n 0 {490n + edge} {vdd})
router outer_drive en_outer 200
vinner inner_drive 0 pwl(0 0 90n 0 {90n + edge} {vdd} 170n {vdd} {170n + edge} 0
+ 410n 0 {410n + edge} {vdd} 490n {vdd} {490n + edge} 0)
rinner inner_drive en_inner 200
veven even_drive 0 pwl(0 {vdd} 90n {vdd} {90n + edge} 0 250n 0 {250n + edge} {vdd}
+ 330n {vdd} {330n + edge} 0 490n 0 {490n + edge} {vdd})
reven even_drive sw_even 200
vexp exp_drive 0 pwl(0 0 90n 0 {90n + edge} {vdd} 170n {vdd} {170n + edge} 0
+ 410n 0 {410n + edge} {vdd} 490n {vdd} {490n + edge} 0)
rexp exp_drive sw_exp 200
vodd odd_drive 0 pwl(0 0 170n 0 {170n + edge} {vdd} 250n {vdd} {250n + edge} 0
+ 330n 0 {330n + edge} {vdd} 410n {vdd} {410n + edge} 0)
rodd odd_drive sw_odd 200

.control
set wr_singlescale
set wr_vecnames
save v(x1.a1) v(x1.a2) v(x1.b1) v(x1.xtail.gate)
tran 2p 570n 0 5p
let a1_a2 = v(x1.a1) - v(x1.a2)
let a1_b1 = v(x1.a1) - v(x1.b1)
let tail_gate = v(x1.xtail.gate)
wrdata settle.txt a1_a2 a1_b1 tail_gate

* Take the settled tail gate from the operating point with EN held high
* The gate filter takes tens of microseconds, so the end of the run would
* still carry any kick that the enable left on the gate.
alter @ven[pwl] = [ 0 $&enable_high 1 $&enable_high ]
op
let tail_gate = v(x1.xtail.gate)
wrdata settle_op.txt tail_gate
.endc
.end
