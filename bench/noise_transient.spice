Lowtrio noise estimate, transient with charge injected at A1 and M, then pushing

.include vco.spice
.include fixture_quiet.spice

* Mode: 0 even, 1 expansion, 2 odd
.param mode = 0
.include noise_circuit.spice

* Injections, with both charges at zero in the reference run
.param q_a1 = 0
.param q_m = 0
.param half_width = 2p
.param t_a1_0 = 40n
.param t_a1_1 = 44n
.param t_a1_2 = 48n
.param t_a1_3 = 52n
.param t_a1_4 = 56n
.param t_a1_5 = 60n
.param t_a1_6 = 64n
.param t_a1_7 = 68n
.param t_m_0 = 72n
.param t_m_1 = 76n
.param t_m_2 = 80n
.param t_m_3 = 84n
.param t_m_4 = 88n
.param t_m_5 = 92n
.param t_m_6 = 96n
.param t_m_7 = 100n
.param t_stop = 184n
.param max_step = 2p
.param save_devices = 0
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}
.csparam save_devices = {save_devices}
.csparam pair_a2 = {mode != 1}

* Triangles of charge q at each time
iinject_a1_0 0 x1.a1 pwl(0 0 {t_a1_0 - half_width} 0 {t_a1_0} {q_a1 / half_width} {t_a1_0 + half_width} 0)
iinject_a1_1 0 x1.a1 pwl(0 0 {t_a1_1 - half_width} 0 {t_a1_1} {q_a1 / half_width} {t_a1_1 + half_width} 0)
iinject_a1_2 0 x1.a1 pwl(0 0 {t_a1_2 - half_width} 0 {t_a1_2} {q_a1 / half_width} {t_a1_2 + half_width} 0)
iinject_a1_3 0 x1.a1 pwl(0 0 {t_a1_3 - half_width} 0 {t_a1_3} {q_a1 / half_width} {t_a1_3 + half_width} 0)
iinject_a1_4 0 x1.a1 pwl(0 0 {t_a1_4 - half_width} 0 {t_a1_4} {q_a1 / half_width} {t_a1_4 + half_width} 0)
iinject_a1_5 0 x1.a1 pwl(0 0 {t_a1_5 - half_width} 0 {t_a1_5} {q_a1 / half_width} {t_a1_5 + half_width} 0)
iinject_a1_6 0 x1.a1 pwl(0 0 {t_a1_6 - half_width} 0 {t_a1_6} {q_a1 / half_width} {t_a1_6 + half_width} 0)
iinject_a1_7 0 x1.a1 pwl(0 0 {t_a1_7 - half_width} 0 {t_a1_7} {q_a1 / half_width} {t_a1_7 + half_width} 0)
iinject_m_0 0 x1.m pwl(0 0 {t_m_0 - half_width} 0 {t_m_0} {q_m / half_width} {t_m_0 + half_width} 0)
iinject_m_1 0 x1.m pwl(0 0 {t_m_1 - half_width} 0 {t_m_1} {q_m / half_width} {t_m_1 + half_width} 0)
iinject_m_2 0 x1.m pwl(0 0 {t_m_2 - half_width} 0 {t_m_2} {q_m / half_width} {t_m_2 + half_width} 0)
iinject_m_3 0 x1.m pwl(0 0 {t_m_3 - half_width} 0 {t_m_3} {q_m / half_width} {t_m_3 + half_width} 0)
iinject_m_4 0 x1.m pwl(0 0 {t_m_4 - half_width} 0 {t_m_4} {q_m / half_width} {t_m_4 + half_width} 0)
iinject_m_5 0 x1.m pwl(0 0 {t_m_5 - half_width} 0 {t_m_5} {q_m / half_width} {t_m_5 + half_width} 0)
iinject_m_6 0 x1.m pwl(0 0 {t_m_6 - half_width} 0 {t_m_6} {q_m / half_width} {t_m_6 + half_width} 0)
iinject_m_7 0 x1.m pwl(0 0 {t_m_7 - half_width} 0 {t_m_7} {q_m / half_width} {t_m_7 + half_width} 0)

* Pushing after the injections
* Six held segments: M (++--00) and the varactor gates (+-+-00) in a full
* two-factor design, then the switch and buffer gates (0000+-) alone, so
* that one run gives each factor's sensitivity. The injected run stops
* before them.
.param t_push = 104n
.param push_hold = 20n
.param push_ramp = 1n
.param push_m = 100u
.param push_varactor = 0.4u
.param push_gate = 2u
ipush_m 0 x1.m pwl(0 0 {t_push} 0 {t_push + push_ramp} {push_m}
+ {t_push + push_hold} {push_m} {t_push + push_hold + push_ramp} {push_m}
+ {t_push + 2 * push_hold} {push_m} {t_push + 2 * push_hold + push_ramp} {-push_m}
+ {t_push + 4 * push_hold} {-push_m} {t_push + 4 * push_hold + push_ramp} 0)
.include noise_gates.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.a1) v(x1.a2) v(x1.b1) v(x1.b2) v(x1.m) v(probe_varactor_0) v(probe_switch_0) v(probe_buffer_0)
tran $&max_step $&t_stop 0 $&max_step

* A1 against the node that swings opposite it, A2 in even and odd mode, B1 in expansion
let tank = v(x1.a1) - pair_a2 * v(x1.a2) - (1 - pair_a2) * v(x1.b1)
let m = v(x1.m)
let varactor_gate = v(probe_varactor_0)
let switch_gate = v(probe_switch_0)
let buffer_gate = v(probe_buffer_0)
wrdata noise_transient.txt tank m varactor_gate switch_gate buffer_gate
* Every saved vector, with the pair devices' conductances that noise_gates.spice saves, in a reference run only
if save_devices > 0
  wrdata noise_devices.txt all
end
rusage time
.endc
.end
