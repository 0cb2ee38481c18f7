Lowtrio mode search on the whole circuit, one target

.include ../spice/lowtrio.spice
.include fixture.spice

* Search settings
.param goal = 14
.param window = 2
.param ref_period = 31.25n
.param t_clock = 20n
.param t_reset = 10n
.param t_read = 5n
.param t_stop = 500n
.param edge = 100p
.csparam t_stop = {t_stop}
.csparam t_read = {t_read}
.csparam half = {vdd / 2}

x1 vdd 0 iref en en_outer en_inner sw_even sw_exp sw_odd
+ code3 code2 code1 code0 vtune presc_en outp outn presc lowtrio

* Tune at mid supply
vtune_drive tune_drive 0 {vdd / 2}
rtune tune_drive vtune 1k

* Enable, reset and reference clock through standard cells
ven en_drive 0 pwl(0 0 1n 0 {1n + edge} {vdd})
ren en_drive en_in 200
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* The reset is pulsed after time zero, because the FSM in d_cosim sees no
* edge on a reset that is already low when it starts.
vreset reset_drive 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0 {t_reset} 0 {t_reset + edge} {vdd})
rreset reset_drive reset_in 200
xreset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
vclock clock_drive 0 pulse(0 {vdd} {t_clock} {edge} {edge} {ref_period / 2 - edge} {ref_period})
rclock clock_drive clock_in 200
xclock clock_in 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2

* Static inputs of the FSM, TARGET and WINDOW bit by bit
vtarget15 target15 0 {vdd * (floor(goal / 32768) - 2 * floor(goal / 65536))}
vtarget14 target14 0 {vdd * (floor(goal / 16384) - 2 * floor(goal / 32768))}
vtarget13 target13 0 {vdd * (floor(goal / 8192) - 2 * floor(goal / 16384))}
vtarget12 target12 0 {vdd * (floor(goal / 4096) - 2 * floor(goal / 8192))}
vtarget11 target11 0 {vdd * (floor(goal / 2048) - 2 * floor(goal / 4096))}
vtarget10 target10 0 {vdd * (floor(goal / 1024) - 2 * floor(goal / 2048))}
vtarget9 target9 0 {vdd * (floor(goal / 512) - 2 * floor(goal / 1024))}
vtarget8 target8 0 {vdd * (floor(goal / 256) - 2 * floor(goal / 512))}
vtarget7 target7 0 {vdd * (floor(goal / 128) - 2 * floor(goal / 256))}
vtarget6 target6 0 {vdd * (floor(goal / 64) - 2 * floor(goal / 128))}
vtarget5 target5 0 {vdd * (floor(goal / 32) - 2 * floor(goal / 64))}
vtarget4 target4 0 {vdd * (floor(goal / 16) - 2 * floor(goal / 32))}
vtarget3 target3 0 {vdd * (floor(goal / 8) - 2 * floor(goal / 16))}
vtarget2 target2 0 {vdd * (floor(goal / 4) - 2 * floor(goal / 8))}
vtarget1 target1 0 {vdd * (floor(goal / 2) - 2 * floor(goal / 4))}
vtarget0 target0 0 {vdd * (floor(goal / 1) - 2 * floor(goal / 2))}
vwindow3 window3 0 {vdd * (floor(window / 8) - 2 * floor(window / 16))}
vwindow2 window2 0 {vdd * (floor(window / 4) - 2 * floor(window / 8))}
vwindow1 window1 0 {vdd * (floor(window / 2) - 2 * floor(window / 4))}
vwindow0 window0 0 {vdd * (floor(window / 1) - 2 * floor(window / 2))}

* Into the logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
aclock [clock] [clock_d] to_logic
areset [reset] [reset_d] to_logic
xpresc_input presc 0 0 vdd vdd presc_logic sky130_fd_sc_hd__buf_2
apresc [presc_logic] [presc_d] to_logic
astatic [window3 window2 window1 window0
+ target15 target14 target13 target12 target11 target10 target9 target8
+ target7 target6 target5 target4 target3 target2 target1 target0]
+ [window3_d window2_d window1_d window0_d
+ target15_d target14_d target13_d target12_d target11_d target10_d target9_d target8_d
+ target7_d target6_d target5_d target4_d target3_d target2_d target1_d target0_d] to_logic

* Calibration FSM
.model fsm d_cosim simulation="ivlng" sim_args=["../cal_fsm_probe.vvp"] delay=100p
afsm [clock_d reset_d presc_d window3_d window2_d window1_d window0_d
+ target15_d target14_d target13_d target12_d target11_d target10_d target9_d target8_d
+ target7_d target6_d target5_d target4_d target3_d target2_d target1_d target0_d]
+ [en_outer_d en_inner_d sw_even_d sw_exp_d sw_odd_d code3_d code2_d code1_d code0_d presc_en_d
+ mode_done_d mode1_d mode0_d] fsm

* Out of the logic, each control line through a standard cell
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
aout [en_outer_d en_inner_d sw_even_d sw_exp_d sw_odd_d code3_d code2_d code1_d code0_d presc_en_d mode_done_d]
+ [en_outer_l en_inner_l sw_even_l sw_exp_l sw_odd_l code3_l code2_l code1_l code0_l presc_en_l mode_done] to_analog
xen_outer en_outer_l 0 0 vdd vdd en_outer sky130_fd_sc_hd__buf_2
xen_inner en_inner_l 0 0 vdd vdd en_inner sky130_fd_sc_hd__buf_2
xsw_even sw_even_l 0 0 vdd vdd sw_even sky130_fd_sc_hd__buf_2
xsw_exp sw_exp_l 0 0 vdd vdd sw_exp sky130_fd_sc_hd__buf_2
xsw_odd sw_odd_l 0 0 vdd vdd sw_odd sky130_fd_sc_hd__buf_2
xcode3 code3_l 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_l 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_l 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_l 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xpresc_en presc_en_l 0 0 vdd vdd presc_en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(mode_done) v(en_outer) v(en_inner) v(sw_even) v(sw_exp) v(sw_odd)
* A 10 ps step reads a count up to one edge lower than a 5 ps step does,
* and takes less than half the time.
tran 10p $&t_stop
meas tran done_at when v(mode_done)=$&half rise=1
let read_at = done_at + t_read
meas tran en_outer_at find v(en_outer) at=$&read_at
meas tran en_inner_at find v(en_inner) at=$&read_at
meas tran sw_even_at find v(sw_even) at=$&read_at
meas tran sw_exp_at find v(sw_exp) at=$&read_at
meas tran sw_odd_at find v(sw_odd) at=$&read_at
rusage time
.endc
.end
