Lowtrio model fit, one mode at the fit and check codes and tune levels

.include vco.spice
.include fixture.spice

* Schedule
* EN rises first and the mode lines at t_mode, as the calibration FSM leaves
* its reset state, so the start-up time is read from the pair enable. Code 0
* is held at mid supply until t_start, well after the varactor bias has
* stopped drifting from start-up, and is read there. Slots s1 to s8 then
* take codes 1, 2, 4 and 8 for the fit and 3, 6, 11 and 15 for the check,
* each settling for t_code_settle before its read. Slot s9 steps 15 to 0 and
* holds for t_hold, which gives the code settling time. The tune pass reads
* code 0 at 0.2 V, code 5 at 0.2 V and at vdd - 0.2 V, code 0 at vdd - 0.2 V
* and code 0 at mid + 0.3 V. Every edge lies 10 ps off the 25 ps grid of the
* fixture's noise samples. t_code_settle is 12 ns, because the 15 to 0 step,
* the slowest, takes 10.2 ns to settle to 0.1% at ss_1v62_m20.
.param t_mode = 20.01n
.param t_start = 100.01n
.param t_code_settle = 12n
.param t_read = 2n
.param t_hold = 30n
.param t_tune_settle = 40n
.param t_code = {t_code_settle + t_read}
.param s1 = {t_start + t_read}
.param s2 = {s1 + t_code}
.param s3 = {s1 + 2 * t_code}
.param s4 = {s1 + 3 * t_code}
.param s5 = {s1 + 4 * t_code}
.param s6 = {s1 + 5 * t_code}
.param s7 = {s1 + 6 * t_code}
.param s8 = {s1 + 7 * t_code}
.param s9 = {s1 + 8 * t_code}
.param end_mid = {s9 + t_hold}
.param tune_a = {end_mid + t_tune_settle + t_read}
.param tune_b = {tune_a + t_code}
.param tune_c = {tune_b + t_tune_settle + t_read}
.param tune_d = {tune_c + t_code}
.param t_stop = {tune_d + t_tune_settle + t_read}
.param edge = 50p
.param vmid = {vdd / 2}

* Largest time step, set by the bench for each run
.param max_step = 2.5p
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
vouter outer_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd * (mode != 1)})
router outer_drive en_outer 200
vinner inner_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd * (mode == 1)})
rinner inner_drive en_inner 200
veven even_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd * (mode == 0)})
reven even_drive sw_even 200
vexp exp_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd * (mode == 1)})
rexp exp_drive sw_exp 200
vodd odd_drive 0 pwl(0 0 {t_mode} 0 {t_mode + edge} {vdd * (mode == 2)})
rodd odd_drive sw_odd 200

* Code lines, slots s1 to s9 as 1 2 4 8 3 6 11 15 0, then 5 from tune_a to tune_c
vcode0 code0_drive 0 pwl(0 0 {s1} 0 {s1 + edge} {vdd} {s2} {vdd} {s2 + edge} 0
+ {s5} 0 {s5 + edge} {vdd} {s6} {vdd} {s6 + edge} 0 {s7} 0 {s7 + edge} {vdd}
+ {s9} {vdd} {s9 + edge} 0 {tune_a} 0 {tune_a + edge} {vdd} {tune_c} {vdd} {tune_c + edge} 0)
rcode0 code0_drive code0 200
vcode1 code1_drive 0 pwl(0 0 {s2} 0 {s2 + edge} {vdd} {s3} {vdd} {s3 + edge} 0
+ {s5} 0 {s5 + edge} {vdd} {s9} {vdd} {s9 + edge} 0)
rcode1 code1_drive code1 200
vcode2 code2_drive 0 pwl(0 0 {s3} 0 {s3 + edge} {vdd} {s4} {vdd} {s4 + edge} 0
+ {s6} 0 {s6 + edge} {vdd} {s7} {vdd} {s7 + edge} 0 {s8} 0 {s8 + edge} {vdd}
+ {s9} {vdd} {s9 + edge} 0 {tune_a} 0 {tune_a + edge} {vdd} {tune_c} {vdd} {tune_c + edge} 0)
rcode2 code2_drive code2 200
vcode3 code3_drive 0 pwl(0 0 {s4} 0 {s4 + edge} {vdd} {s5} {vdd} {s5 + edge} 0
+ {s7} 0 {s7 + edge} {vdd} {s9} {vdd} {s9 + edge} 0)
rcode3 code3_drive code3 200

* Tune levels
vtune_drive tune_drive 0 pwl(0 {vmid} {end_mid} {vmid} {end_mid + edge} 0.2
+ {tune_b} 0.2 {tune_b + edge} {vdd - 0.2}
+ {tune_d} {vdd - 0.2} {tune_d + edge} {vmid + 0.3})
rtune tune_drive vtune 500
ctune vtune 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p $&t_stop 0 $&max_step
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata model.txt out common
rusage time
.endc
.end
