Lowtrio output settling after enable, after each of the six mode changes and after the no-pair state

.include vco.spice
.include fixture.spice

* Enable at 10 ns in even mode, then expansion, odd, even, odd, expansion, even
* every 80 ns, then 160 ns with every mode line low and expansion at 730 ns
.param edge = 100p
.csparam enable_high = {vdd}

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio_vco

* Drive every control line through the weakest kit buffer
ven en_level 0 pwl(0 0 10n 0 {10n + edge} {vdd})
xen en_level 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vpresc presc_level 0 0
xpresc presc_level 0 0 vdd vdd presc_en sky130_fd_sc_hd__buf_1
vcode_high code_high 0 {vdd}
xcode3 code_high 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
vcode_low code_low 0 0
xcode2 code_low 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode1 code_low 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode0 code_low 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

* Mode lines
vouter outer_level 0 pwl(0 {vdd} 90n {vdd} {90n + edge} 0 170n 0 {170n + edge} {vdd}
+ 410n {vdd} {410n + edge} 0 490n 0 {490n + edge} {vdd} 570n {vdd} {570n + edge} 0)
xouter outer_level 0 0 vdd vdd en_outer sky130_fd_sc_hd__buf_1
vinner inner_level 0 pwl(0 0 90n 0 {90n + edge} {vdd} 170n {vdd} {170n + edge} 0
+ 410n 0 {410n + edge} {vdd} 490n {vdd} {490n + edge} 0 730n 0 {730n + edge} {vdd})
xinner inner_level 0 0 vdd vdd en_inner sky130_fd_sc_hd__buf_1
veven even_level 0 pwl(0 {vdd} 90n {vdd} {90n + edge} 0 250n 0 {250n + edge} {vdd}
+ 330n {vdd} {330n + edge} 0 490n 0 {490n + edge} {vdd} 570n {vdd} {570n + edge} 0)
xeven even_level 0 0 vdd vdd sw_even sky130_fd_sc_hd__buf_1
vexp exp_level 0 pwl(0 0 90n 0 {90n + edge} {vdd} 170n {vdd} {170n + edge} 0
+ 410n 0 {410n + edge} {vdd} 490n {vdd} {490n + edge} 0 730n 0 {730n + edge} {vdd})
xexp exp_level 0 0 vdd vdd sw_exp sky130_fd_sc_hd__buf_1
vodd odd_level 0 pwl(0 0 170n 0 {170n + edge} {vdd} 250n {vdd} {250n + edge} 0
+ 330n 0 {330n + edge} {vdd} 410n {vdd} {410n + edge} 0)
xodd odd_level 0 0 vdd vdd sw_odd sky130_fd_sc_hd__buf_1

* Tune at mid supply through a filtered source
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 1k
ctune vtune 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(x1.xtail.gate)
tran 2p 810n 0 5p
let out = v(outp) - v(outn)
let tail_gate = v(x1.xtail.gate)
wrdata settle.txt out tail_gate

* Take the settled tail gate from the operating point with EN held high
* The gate filter takes tens of microseconds, so the end of the run would
* still carry any kick that the enable left on the gate.
alter @ven[pwl] = [ 0 $&enable_high 1 $&enable_high ]
op
let tail_gate = v(x1.xtail.gate)
wrdata settle_op.txt tail_gate
.endc
.end
