Lowtrio noise estimate, .noise at the operating point

.include vco.spice
.include fixture_quiet.spice

* Mode: 0 even, 1 expansion, 2 odd
.param mode = 0
.include noise_circuit.spice
.include noise_gates.spice

* Pushing sources of the gate file, held at zero
.param t_push = 1u
.param push_hold = 1n
.param push_ramp = 1n
.param push_varactor = 0
.param push_gate = 0

* Frequencies
.param f_carrier = 4e9
.param f_offset = 1e6
.csparam f_carrier = {f_carrier}
.csparam f_double = {2 * f_carrier}
.csparam f_offset = {f_offset}

* Probes
iprobe_a1 0 x1.a1 dc 0 ac 1
iprobe_m 0 x1.m dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Refer A1 at the carrier and M at twice it, each also at the offset
noise v(x1.a1) iprobe_a1 lin 1 $&f_offset $&f_offset 1
setplot noise1
wrdata noise_a1_offset.txt all
destroy all
noise v(x1.a1) iprobe_a1 lin 1 $&f_carrier $&f_carrier 1
setplot noise1
wrdata noise_a1_carrier.txt all
destroy all
noise v(x1.m) iprobe_m lin 1 $&f_offset $&f_offset 1
setplot noise1
wrdata noise_m_offset.txt all
destroy all
noise v(x1.m) iprobe_m lin 1 $&f_double $&f_double 1
setplot noise1
wrdata noise_m_carrier.txt all
destroy all

* Sum each group of gates at the offset
noise v(sum_varactor) iprobe_a1 lin 1 $&f_offset $&f_offset 1
setplot noise1
wrdata noise_varactor_offset.txt all
destroy all
noise v(sum_switch) iprobe_a1 lin 1 $&f_offset $&f_offset 1
setplot noise1
wrdata noise_switch_offset.txt all
destroy all
noise v(sum_buffer) iprobe_a1 lin 1 $&f_offset $&f_offset 1
setplot noise1
wrdata noise_buffer_offset.txt all
destroy all
.endc
.end
