Design failures
===============

Each entry is a failure met while Lowtrio was designed, with its cause and the fix that is now in the design. Figures are from schematic runs at the corner named, made while each cell was designed. Those runs are not kept in the repository, and the benches that now cover each fix are named in the README.

Mode switches too resistive at the tank's own DC level
   The kit's nfet_01v8 threshold is 0.73 to 0.78 V at L = 0.15 um. With each pair's gate biased at the tank common mode, the tank sat at 0.82 to 0.87 V, and at ss, 1.62 V, -20 C the mode switches measured 0.5 to 2 kohm. The pair's gate bias was lifted about 0.3 V above CM through res_high_po from EN, so that the tank sits at 0.48 to 0.61 V and a switch measures 67 ohm at ss with its channel at 0.55 V.

Per-node capacitance short of the band plan
   The core sized for its job gave about 0.44 pF a node at code 0, 180 fF short of the 0.62 pF that the coil was sized for. A fixed MIM capacitor would move the band edges with the kit's MIM corners (+13.6% at ss, -12.6% at ff). A fixed nfet_01v8 capacitor of 175 fF, gate on VDD and channel on the tank, was placed in each cap_bank quarter instead. It moves by -0.6% at ss and -0.5% at ff.

Varactor centred off VDD/2 at the slow corner
   With the gate biased at VDD the C-V midpoint follows the body-affected threshold, near VTUNE = 0.67 V at ss, 1.62 V, -20 C, so most of the range lay below VDD/2. The gate is now biased from a replica nfet_01v8 with the same body effect, whose source sits on a divider near VDD/2. Between 39 and 45% of the range lies below VDD/2 at the three corners.

Short gate resistor in a trial netlist
   A trial mode_switch netlist named its inner gate node g beside the port G. SPICE ignores case, so the gate resistor was shorted. Inner nodes no longer share a name with a port in any case.

Transient time step
   Without a maximum step ngspice read the oscillators about 20% low. A 10 ps step reads about 0.7% low at 4.7 GHz, enough to move a 36-edge count by one. Every oscillator bench sets 5 ps, except the search, whose decisions tolerate one edge and which keeps 10 ps to stay inside its time budget.

Noise sample step
   A 10 ps trrandom sample step put a breakpoint every 10 ps and slowed every whole-circuit run by about a third. The fixture now samples every 25 ps, with sigma set from the noise bench's .noise density at a tank node. Two trial settings of the search (10 ps samples with a 10 ps step, and 50 ps samples with a 5 ps step) stopped with 'Timestep too small'.

Bands run too long for one process
   All three modes in one ngspice run took about 8 minutes a corner against a 5-minute budget. The bench now runs the modes as three processes in parallel, each with its own start-up.

FSM unknown after a reset at time zero
   The d_cosim shim sets its inputs at start-up without an edge, so a reset held from time zero left the FSM unknown. The search decks now pulse the reset after time zero.

Divider that never starts without mismatch
   A perfectly balanced cml_div2 stayed in its metastable state in a run without mismatch and never divided. One master load was first drawn 2% longer than its partner, which leaves an asymmetry in a cell that may later be drawn beside the core. Both loads are now equal, and the benches start each divider as they start the tank, with a seeded trrandom differential current of 0.5 uA on its master latch, about the thermal noise of one load.

Buffer tail short of its current
   A tail of 96 um, scaled from the 4 um NBIAS diode, gave less than 2.4 mA at its own 0.4 to 0.5 V drain. It is drawn 100 um wide. At ss, 1.62 V, -20 C the tail still has only 0.22 V and the buffer draws 2.25 mA.

Netlists missing from a clean build
   The Makefile's cell list left out buffer_dummy, which the top level uses, so a clean clone would have built no netlist for it. It is in the list, and CI builds every netlist from a clean clone.

Drawn core heavier than its wiring estimate
   The first extraction of the drawn core put 158 to 162 fF of wiring on each tank node, against the 30 fF that the schematic carried, and the core bench at tt read odd mode at code 0 at 4.706 GHz against 5.339 GHz on the schematic. Much of it is metal that the devices' own models leave out (switch stripes, the bank's top-plate strap over its bottom-plate feet, the varactor's coupling capacitor plate), and the rest is the metal5 bars and metal4 stubs. The 175 fF fixed nfet capacitor of each bank quarter was there only to fill the gap between the schematic and the band plan, so it was removed, and the drawn wiring now takes its place. With it removed, the same bench read 5.312 GHz.

Resistor segments merged through a transistor terminal
   The first version of the extraction merge joined the varactor's gate resistor and its bias resistor into one, because it counted only resistor and capacitor terminals on the bias node and missed the replica transistor there. signoff's comparison of the merged netlist with the schematic found 27 resistors against 38. Every transistor terminal now pins its net.

Ports lost in a flattened extraction
   Extracting a copy of the core flattened with Magic's flatten -nolabels gave a netlist with no ports, because the top cell's port labels did not survive the copy. The core is now extracted hierarchically and written flat by ext2spice, which keeps the ports and names each inner net after its instance (xpair_a/...).

Resistor implant missing from a GDS written after DRC
   In a Magic run that had already done a drc check, gds write left out the resistor implant layer, and LVS then saw res_generic_po in place of res_high_po_0p35. The layout scripts write the GDS before any DRC is run.

Edges on the noise-sample grid
   A bands run at a 2.5 ps maximum step stopped with 'Timestep too small' where a code edge ended exactly on the 25 ps grid of the seeded tank noise. Every edge of the bands deck now sits 10 ps off that grid (the sweep starts at 50.01 ns).

Converter starved at a high input common mode
   At ss, 1.62 V, -20 C with the low resistor and capacitor corner, the CML divider's output sat at 1.39 V with 0.43 V of swing, and cml_to_cmos never toggled. Its diode-connected PMOS loads held node x at 0.35 V, which left the NMOS pair 0.19 V of drain-source voltage, in triode, so node a never crossed the threshold of the second stage. The loads are now 8 um wide, the tail is 0.3 um long to keep the current near its old value, and the second-stage PMOS is 2.6 um wide to bring the duty cycle back near 50%. The prescaler bench divides by 32.000 at the three sign-off corners and the four crossings.

Calibration FSM over its cell budget
------------------------------------

The first complete FSM gave 2,566 cells in the stock flow, against a budget of 1,000. Two 18-bit counters that were never cleared, read against snapshots of their last values, and a distance function called on four pairs of counts made most of it. The counters are now cleared while the gate is low and split into three parts, each carried into from a register set one count ahead, the window is held to 2^10 reference cycles, and the search keeps one distance and one subtraction for every comparison. The flow then gave 1,012 to 1,041 cells between small changes, because ABC's mapping moves by about 20 cells from one run to the next. That version gave 1,032 cells. The offset, the distances and their comparison are now as wide as the 14-bit sum of the counters, and a TARGET beyond it is clamped to the top of that range, which no count reaches. The flow then gave 997 cells (``tclsh flow/cal_fsm.tcl``), under the budget by 3 cells. Forming the far test as three times the kept distance against twice the other, in place of the gap between them, gave 1,071 cells and was not kept.

Model testbench left the counters unknown
-----------------------------------------

The first model testbench declared its reset low at time zero. The FSM saw no falling edge of the reset, and its PRESC-domain counters, which are reset only asynchronously, stayed unknown while PRESC was still. The testbench now drives the reset low as an edge at time zero.

Sign-off run past the two hours of CI
-------------------------------------

On a slower machine the CI run of the full specification did not finish within its 120 minutes, and the noise bench at tt still had no value after 90. Every bench that holds PRESC_EN low carried the prescaler's level converter and four TSPC stages, 77 idle transistors of the 204 in the run, and ngspice evaluates an idle transistor as often as a busy one. In one 90 ns run of the settle deck at tt, leaving out the TSPC stages alone cut the analysis time from 57 to 35 s, with the settled frequency unchanged (3.46842 against 3.46841 GHz). The bands, model, noise, codes and settle benches now simulate ``lowtrio_vco`` from ``bench/vco.spice``, which keeps the CML divider as the buffer's load and leaves out the stages behind it, and ``tests/vco.test`` checks that every other line matches the macro top. At tt a noise reference run then took 395 s against 1,200 s, on a machine carrying six and seven ngspice runs respectively. In those two runs (``signoff sim signoff/lowtrio.toml noise --corner tt``) the carrier frequencies agreed to five digits, the tank's share of the phase noise moved by 0.03 dB or less and h_rms at A1 by 0.4% or less, while the tail's share moved by up to 31 dB, which is the numerical floor of the sensitivity at M that stays open in ``signoff/pending``. A 2 ps maximum step in the noise runs was also tried. It doubled h_rms at A1 in every mode at tt (9.5e11 against 4.5e11 in even mode) and raised pn_worst to -105.83 dBc/Hz, so the noise runs keep 1 ps, which the bench prints as ``max_step_ps``.
