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

Output slow to start after the no-pair state
   With EN high and every mode line low, as the calibration FSM holds them in reset, no pair sank the tail current, so M and the four tank nodes rose to VDD and the buffer's input gate settled behind its coupling capacitor at that level. When the first pair started, the mean of A1 fell by about 1.1 V, the gate followed it and cut the input device off, and OUTP-OUTN came back only with the 61 kohm bias resistor's time constant. The settle bench, once it read OUTP-OUTN and held that state for 160 ns, gave 56.5 ns at tt against 50 ns. The settle bench had read only the tank pairs, and only after enables with a mode already set. The tail is now enabled by EN and either pair enable, so the tank rests near VSS while no pair is on. That alone gave 32.5 ns at tt, because the rise of the tank's mean at start-up, about 0.5 V, still offset the buffer's input for the same time constant, as it does after every enable. The buffer's reference gate is now coupled to the centre tap M in place of VSS, so a step of the tank's DC level moves both gates alike, and the bench gave 9, 17 and 9 ns at tt, ss_1v62_m20 and ff_1v98_85. These runs were ``signoff sim`` runs of the settle bench (extracted core, schematic blocks), the first two on the circuit before the fix and with the tail fix alone.

Band start hung on the loaded pair enables
   Each pair's gate bias is lifted above M through res_high_po from its enable, so an enable pin carried the bias current of its two pairs, which is largest while M still rests near VSS after the no-pair state. At ss_1v62_m20 a sky130_fd_sc_hd__buf_2 could not hold the pin at VDD against that load (EN_INNER read 1.217 V after mode_done in the search bench's middle-band run, with VDD at 1.62 V), and the tail's enable gate, whose EN_INNER device is then only weakly on, turned the tail on late. In the transistor mode search at ss_1v62_m20 the middle band counted 31 and the low band 26 against TARGET 28, and the FSM chose the low band. The model, whose start-up time had been fitted after EN with a mode already set and every line behind 200 ohm (4.5 ns), counted 30 and 26 under the same FSM timing, a tie, and kept the middle band. With a sky130_fd_sc_hd__buf_1 on every line, the settle bench at ss_1v62_m20 saw no oscillation by the end of four of its eight segments (after enable, after the changes to expansion and to odd, and after the no-pair state), and it read each of them as settled at 0 ns, because it compared a segment's swing only with its own final value. A block of two inverters for each pin (``enable_driver``) now sources the bias networks from VDD, so each pin is a CMOS gate input, and the model bench fits the start-up time from the mode lines with EN already high, as the FSM leaves reset. The settle bench drives every line through sky130_fd_sc_hd__buf_1 and fails a segment that ends below 0.3 V of swing. With the driver, the buf_1 settle bench read 15.5 ns at ss_1v62_m20 (9 ns after the no-pair state), the fitted start-up times are 6 to 15 ns, and the model chose the transistors' mode for each band-centre target at every corner. The supply current at tt rose from 7.61 to 7.78 mA, by the bias current that the pins carried before. The figures before the fix come from ``signoff sim`` runs of the search bench and of the settle bench with buf_1 lines at ss_1v62_m20, and from the search bench's model searches read against that search's logs with the parameters then committed. Those after it come from ``signoff sim`` runs of the model, search, settle and supply benches (extracted core, schematic blocks), and the clean-clone CI run of 046b9be gave the same settling and start-up figures.

FSM testbench met no tie at window 10
   With the start-up times fitted from the mode lines, the FSM testbench at tt met no tie of the mode search at window 10, and its check that one is met failed in the clean-clone CI run of 908bc13. It seeks a tie by moving the enable against the reference clock over one edge spacing of the middle band, and then searches again at the mean of the two counts when their sum is even. The enable moves only the middle band's count, because the neighbour band starts on a clock edge, and with the new start-up times every sum was odd. The testbench now also steps VTUNE by 2 mV, which moves both counts, until each side meets a tie. With the parameters of that run it met 16 ties at window 10 in 40 searches, and with the parameters committed before the change it meets 12 in 24, at its first VTUNE step, as before.

Calibration FSM over its cell budget
------------------------------------

The first complete FSM gave 2,566 cells in the stock flow, against a budget of 1,000. Two 18-bit counters that were never cleared, read against snapshots of their last values, and a distance function called on four pairs of counts made most of it. The counters are now cleared while the gate is low and split into three parts, each carried into from a register set one count ahead, the window is held to 2^10 reference cycles, and the search keeps one distance and one subtraction for every comparison. The flow then gave 1,012 to 1,041 cells between small changes, because ABC's mapping moves by about 20 cells from one run to the next. That version gave 1,032 cells. The offset, the distances and their comparison are now as wide as the 14-bit sum of the counters, and a TARGET beyond it is clamped to the top of that range, which no count reaches. The flow then gave 997 cells (``tclsh flow/cal_fsm.tcl``), under the budget by 3 cells. Forming the far test as three times the kept distance against twice the other, in place of the gap between them, gave 1,071 cells and was not kept.

Model testbench left the counters unknown
-----------------------------------------

The first model testbench declared its reset low at time zero. The FSM saw no falling edge of the reset, and its PRESC-domain counters, which are reset only asynchronously, stayed unknown while PRESC was still. The testbench now drives the reset low as an edge at time zero.

Sign-off run past the two hours of CI
-------------------------------------

On a slower machine the CI run of the full specification did not finish within its 120 minutes, and the noise bench at tt still had no value after 90. Every bench that holds PRESC_EN low carried the prescaler's level converter and four TSPC stages, 77 idle transistors of the 204 in the run, and ngspice evaluates an idle transistor as often as a busy one. In one 90 ns run of the settle deck at tt, leaving out the TSPC stages alone cut the analysis time from 57 to 35 s, with the settled frequency unchanged (3.46842 against 3.46841 GHz). The bands, model, noise, codes and settle benches now simulate ``lowtrio_vco`` from ``bench/vco.spice``, which keeps the CML divider as the buffer's load and leaves out the stages behind it, and ``tests/vco.test`` checks that every other line matches the macro top. At tt a noise reference run then took 395 s against 1,200 s, on a machine carrying six and seven ngspice runs respectively. In those two runs (``signoff sim signoff/lowtrio.toml noise --corner tt``) the carrier frequencies agreed to five digits, the tank's share of the phase noise moved by 0.03 dB or less and h_rms at A1 by 0.4% or less, while the tail's share moved by up to 31 dB, which is the numerical floor of the sensitivity at M that stays open in ``signoff/pending``. A 2 ps maximum step in the noise runs was also tried. It doubled h_rms at A1 in every mode at tt (9.5e11 against 4.5e11 in even mode) and raised pn_worst to -105.83 dBc/Hz, so the noise runs keep 1 ps, which the bench prints as ``max_step_ps``.

Noise spectra taken with the oscillator off
-------------------------------------------

The noise bench ran ``.noise`` at the DC operating point of its deck, where EN was still low because the deck ramped it up during the transient. The tail and all four pairs were off there, so the core's and the tail's densities in every earlier estimate were those of idle devices. With EN held high at the operating point, the core's noise at the offset, from the pairs' 21 kohm gate resistors and the pairs' own flicker, set the total near -103.7 dBc/Hz in even mode at tt on the circuit of that time. The noise deck now holds EN high from time zero and starts the oscillator with a current pulse, and the pairs and the tail were rebuilt (see the entries below and the fourth review).

Tank noise sources that stopped updating
----------------------------------------

The fixture's seeded ``trrandom`` sources step every 25 ps. In a run at a 2 ps maximum step they stopped updating after two samples, while runs at 1 and 5 ps kept them going; in the old 1 ps injection runs they stopped at one of the later injections, where a pulse edge met their 25 ps grid. A frozen source leaves a constant current in one run of a pair and not in the other, so the two runs part in frequency by 10 to 90 kHz, and the bench read that ramp as sensitivity. This, and not the step as such, was why a 2 ps step had doubled h_rms at A1. The noise runs now carry no random source: the oscillator starts from a deterministic current pulse, at 0.51 to 0.54 ns, off the 25 ps grid, and both runs of a pair take the same plan. The transient-noise check (``bench/noise_drift.tcl``) keeps the seeded sources and runs at 1 ps, a step that divides 25 ps, and fails if a source stops updating. The ``search`` bench still runs the seeded fixture at a 10 ps maximum step, which does not divide 25 ps, so its tank noise may stop early; its decisions do not need it.

Noise of the tail's reference passed by its gate filter
-------------------------------------------------------

The tail's gate filter had its corner near 40 MHz, so the master's noise reached M at 1 MHz multiplied by the mirror ratio (218 pA/rtHz at tt). The filter is now 2 Mohm with about 52 pF (corner near 1.5 kHz). Such a filter takes hundreds of ns to recover the charge that the tail's channel draws from its gate when its source is switched at enable, which a settle bench reading within 80 ns would not see. A MOS capacitor on the enable line, 0.68 times the tail, gives that charge back, and a timer bypasses the filter resistor while EN is low and for about 90 ns after it rises. The settle bench reads the tail gate 50 ns after enable against its operating point (row ``tail_gate_at_enable``). A 9 pF MOS capacitor on the tail's source shunts the noise of the source switch near twice the carrier.

Varactor filter capacitor on the replica node alone
---------------------------------------------------

A first filter for the varactor gate bias put its capacitor on the replica's own node, whose low impedance gave a pole near 450 kHz, so the replica's noise still reached the gate at 1 MHz. A 480 kohm resistor now sits between the replica and the 15 pF MOS capacitor (pole near 21 kHz), and the gate takes the filtered node through 1.7 kohm, whose own noise (about 5.3 nV/rtHz) is then most of the gate's. That resistor loads each tank node, and costs 11 to 15% of the swing.

Odd mode silent at code 15 at ff_1v98_85
----------------------------------------

With the varactors' 1.7 kohm gate resistors and the pairs on LVT devices of L = 0.25 um (4 kohm gate resistors), odd mode at code 15 did not start at ff_1v98_85: the CI run of that circuit (an intermediate commit of the phase-noise rebuild, not kept in the history) read a swing of 0.124 V, a settling time of 56 ns and no code settling there, and the noise bench stopped on a swing that still moved. Run by hand at ff_1v98_85 on the extracted core for 60 ns (odd mode, code 15, VTUNE at VDD/2), the swing decayed (6 mV peak at 20 to 30 ns, 1.6 mV at 50 to 60 ns). In the same runs, varactor gate resistors 9, 12 and 16 um long in place of 6 um (2.4, 3.0 and 4.0 kohm at tt) gave 0.16, 0.32 and 0.38 V peak at 50 to 60 ns, still growing; doubled pair gate resistors alone gave 8 mV; coupling capacitors of 12 by 12 um gave 0.57 V but lowered even mode at code 0 by 2.6%, more than the band edge's margin; and pair devices of L = 0.18 um gave 0.59 V, settled by 25 ns, and raised the frequencies by 0.6%. The pairs are now L = 0.18 um, which keeps the varactors' quiet gates. The bands bench then read a worst swing of 0.964 V at ff_1v98_85 (``signoff sim``, extracted core).

Pair bias at half its resistance, not kept
------------------------------------------

The ``.noise`` densities at the offset showed the pairs' gate, tap and enable resistors and the pass device as most of the core's noise there, so a version with all four resistors on 0.69 um poly and a pass device of 16 um was drawn (it passed DRC and LVS). It did not lower the estimate: pn_worst moved from -109.87 to -109.56 dBc/Hz at tt, from -108.66 to -108.65 at ss_1v62_m20 and from -107.76 to -107.36 at ff_1v98_85 (``signoff sim``, extracted core, before the tail and varactor changes below). The core's share was set by its white noise near the carrier, the pair devices' channel noise weighted by the ISF; at ff_1v98_85 its offset part was 34 to 40 dB below that, and the halved network also changed the pushing by a current into M there from -4.8, -2.6 and -1.7 MHz/mA to -0.3, +0.7 and +0.6 MHz/mA (even, expansion, odd). The lower resistors loaded the tank more. The change was reverted.

Varactor push read through the carrier's ripple
-----------------------------------------------

The first convergence runs of the noise bench moved the varactor gates' pushing sensitivity by +17% and -12% in expansion mode at tt when the pushes were halved and doubled, and the gate voltage that a push moved did not scale with it (9.86, 16.31 and 29.13 mV for 2, 4 and 8 uA). Each probe carries the carrier through its coupling capacitor, and a plain sample mean over a 6 ns window, 24.2 periods at 4.04 GHz, kept a residue of that ripple of several mV. It came round every 24 ns, so the four 12 ns segments read it in the signs of the varactor's push, as a constant 3.4 mV beside the 12.9 mV that the push moved. A correction for a linear drift of the varactor's filter was tried first and changed nothing, and was taken out. The probes are now averaged over whole carrier periods, between the first and last rising crossings in the window and weighted by time (``measure::period_mean``).

Drift check sourced inside a procedure
--------------------------------------

``bench/noise_drift.tcl`` sourced the deck helpers from inside ``drift::main``, so their procedures were made in the drift namespace, and ``decks::run`` could not find ``decks::start`` when the convergence record reached its drift runs. The helpers are now sourced once at the top of the file.

Noise reference stopped on a planned edge
-----------------------------------------

In a clean-clone CI run of an intermediate commit of the phase-noise rebuild (not kept in the history) the even-mode reference run of the noise bench at tt stopped with 'Timestep too small' at 23.998 ns, where the first planned injection edge (zero charge in a reference) fell on a multiple of the 2 ps maximum step; a run of the same deck with ``signoff sim`` and an earlier CI run of the same bench had passed, and the bench's figures differ in their fourth digit from run to run, so the step sequence does not repeat to the last bit. As with the bands bench's code edges, every planned edge of the reference runs and the start of the pushes now sit 0.31 ps off the step grid.

Gate pushes aliased by a four-segment design
--------------------------------------------

The noise bench first pushed M, the varactor gates and the switch and buffer gates in four segments with the signs of a Hadamard design (++--, +-+-, +--+). The third contrast is also the interaction of the first two, so the change of the M pushing's effect with the varactor push, which grows with the square of the pushes, fell on the switch and buffer gates' factor, which is small beside it. Its reading moved by -148 to +305% between the convergence runs and the buffer group's share by -0.53 dB in even mode, and the record ended FAILED on that figure. The bench now pushes M and the varactor gates over four segments as a full two-factor design and the switch and buffer gates alone over two more; in the convergence record of 6220b70 the gates' pushing in even mode moves by at most 1.2% and every share by at most 0.15 dB (``doc/phase_noise.rst``). The bench takes 24 ns more a run.

Drift decks with relative includes
----------------------------------

The drift check of ``make noise-convergence`` passed the noise run's folder to its decks as given, a path relative to the project, and each deck runs in its own folder, so ngspice found no header and all six drift runs stopped at once after the five noise runs of the record. ``drift::main`` now makes the path absolute (in commit 6220b70), and in the record of that commit the drift check ran as the last step of ``make noise-convergence`` and passed.
