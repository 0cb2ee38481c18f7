Lowtrio phase drift under the fixture's seeded tank noise

.include vco.spice
.include fixture.spice

* Mode: 0 even, 1 expansion, 2 odd
.param mode = 2
.include noise_circuit.spice

* The step must divide the noise's 25 ps sample step: at 2 ps a trrandom
* source froze after its second sample.
.param t_stop = 1.2u
.param max_step = 1p
.param seed = 1
.csparam t_stop = {t_stop}
.csparam seed = {seed}
.csparam max_step = {max_step}
.csparam pair_a2 = {mode != 1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.a1) v(x1.a2) v(x1.b1) @inoise_a1[current]
setseed $&seed
tran $&max_step $&t_stop 0 $&max_step

* A1 against the node that swings opposite it, A2 in even and odd mode, B1 in expansion
let tank = v(x1.a1) - pair_a2 * v(x1.a2) - (1 - pair_a2) * v(x1.b1)
let source = @inoise_a1[current]
wrdata noise_drift.txt tank source
rusage time
.endc
.end
