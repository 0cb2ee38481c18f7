Lowtrio bands, one mode by sixteen codes at three tune levels

.include vco.spice
.include fixture.spice

* Sweep timing
* VTUNE is the outer loop, because the varactor gate settles over 6 to 14 ns
* after a tune step. Pass A runs at 0.2 V, then code 8 is read at mid - 0.3 V,
* pass B runs at mid, pass C at vdd - 0.2 V, and code 8 is read at mid + 0.3 V.
* Each pass steps the codes in Gray order, forward in A and C and backward in
* B, so that A and C end on code 8 and B ends on code 0, where the tune steps
* are taken without a code change.
* Every edge lies 10 ps off the 25 ps grid of the fixture's noise samples,
* because an edge ending on a noise sample stopped a 2.5 ps run with
* 'Timestep too small'.
.param t_start = 50.01n
.param t_code_settle = 10n
.param t_read = 2n
.param t_tune_settle = 40n
.param t_code = {t_code_settle + t_read}
.param pass_a = {t_start - t_code_settle}
.param end_a = {pass_a + 16 * t_code}
.param pass_b = {end_a + 2 * (t_tune_settle + t_read) - t_code}
.param end_b = {pass_b + 16 * t_code}
.param pass_c = {end_b + t_tune_settle + t_read - t_code}
.param end_c = {pass_c + 16 * t_code}
.param t_stop = {end_c + t_tune_settle + t_read}
.param edge = 50p
.param vmid = {vdd / 2}

* Largest time step
* At ff_1v98_85 a 5 ps step reads f_max 0.12% and f_min 0.05% below a 2.5 ps
* run, and moves the overlaps by less than 0.01 percentage points. The bias
* falls with the square of the step.
.param max_step = 5p
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}

* Mode: 0 even, 1 expansion, 2 odd
.param mode = 0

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

* Gray code bits 0 to 2, the same in every pass
vcode0_a code0_1 0 pulse(0 {vdd} {pass_a + t_code} {edge} {edge} {2 * t_code - edge} {4 * t_code} 4)
vcode0_b code0_2 code0_1 pulse(0 {vdd} {pass_b + t_code} {edge} {edge} {2 * t_code - edge} {4 * t_code} 4)
vcode0_c code0_drive code0_2 pulse(0 {vdd} {pass_c + t_code} {edge} {edge} {2 * t_code - edge} {4 * t_code} 4)
rcode0 code0_drive code0 200
vcode1_a code1_1 0 pulse(0 {vdd} {pass_a + 2 * t_code} {edge} {edge} {4 * t_code - edge} {8 * t_code} 2)
vcode1_b code1_2 code1_1 pulse(0 {vdd} {pass_b + 2 * t_code} {edge} {edge} {4 * t_code - edge} {8 * t_code} 2)
vcode1_c code1_drive code1_2 pulse(0 {vdd} {pass_c + 2 * t_code} {edge} {edge} {4 * t_code - edge} {8 * t_code} 2)
rcode1 code1_drive code1 200
vcode2_a code2_1 0 pulse(0 {vdd} {pass_a + 4 * t_code} {edge} {edge} {8 * t_code - edge} {16 * t_code} 1)
vcode2_b code2_2 code2_1 pulse(0 {vdd} {pass_b + 4 * t_code} {edge} {edge} {8 * t_code - edge} {16 * t_code} 1)
vcode2_c code2_drive code2_2 pulse(0 {vdd} {pass_c + 4 * t_code} {edge} {edge} {8 * t_code - edge} {16 * t_code} 1)
rcode2 code2_drive code2 200

* Gray code bit 3, high over the second half of A and C and the first half of B
vcode3 code3_drive 0 pwl(0 0 {pass_a + 8 * t_code} 0 {pass_a + 8 * t_code + edge} {vdd}
+ {pass_b + 8 * t_code} {vdd} {pass_b + 8 * t_code + edge} 0
+ {pass_c + 8 * t_code} 0 {pass_c + 8 * t_code + edge} {vdd})
rcode3 code3_drive code3 200

* Tune levels
vtune_drive tune_drive 0 pwl(0 0.2 {end_a} 0.2 {end_a + edge} {vmid - 0.3}
+ {end_a + t_tune_settle + t_read} {vmid - 0.3} {end_a + t_tune_settle + t_read + edge} {vmid}
+ {end_b} {vmid} {end_b + edge} {vdd - 0.2}
+ {end_c} {vdd - 0.2} {end_c + edge} {vmid + 0.3})
rtune tune_drive vtune 500
ctune vtune 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p $&t_stop 0 $&max_step
let out = v(outp) - v(outn)
wrdata bands.txt out
rusage time
.endc
.end
