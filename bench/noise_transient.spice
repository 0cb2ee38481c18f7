Lowtrio noise estimate, transient with charge injected at A1 and M

.include vco.spice
.include fixture.spice

* Mode: 0 even, 1 expansion, 2 odd
.param mode = 0
.include noise_circuit.spice

* Injections, with both charges at zero in the reference run
.param q_a1 = 0
.param q_m = 0
.param half_width = 2p
.param t_a1_0 = 60n
.param t_a1_1 = 61n
.param t_a1_2 = 62n
.param t_a1_3 = 63n
.param t_a1_4 = 64n
.param t_a1_5 = 65n
.param t_a1_6 = 66n
.param t_a1_7 = 67n
.param t_m_0 = 60n
.param t_m_1 = 61n
.param t_m_2 = 62n
.param t_m_3 = 63n
.param t_m_4 = 64n
.param t_m_5 = 65n
.param t_m_6 = 66n
.param t_m_7 = 67n
.param t_stop = 100n
.param max_step = 1p
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.a1) v(x1.a2) v(x1.b1)
tran 1p $&t_stop 0 $&max_step

* A1 against the node that swings opposite it, A2 in even and odd mode, B1 in expansion
let tank = v(x1.a1) - pair_a2 * v(x1.a2) - (1 - pair_a2) * v(x1.b1)
wrdata noise_transient.txt tank
rusage time
.endc
.end
