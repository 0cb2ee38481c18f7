Design review
=============

The plan of Lowtrio was reviewed before any circuit was drawn. Each reviewer worked concrete cases through the plan at the worst corner and reported only faults that could be shown. The plan was changed for each fault below, and every change is carried by the circuits, logic and benches of this repository. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 1.50 nH odd-mode coil and 0.62 pF a node, the high band tops out at 5.22 GHz at tt and 4.96 GHz at ss. Small MIM units move by -16 to +18% across the kit's corners, so the bank span shrinks against the fixed capacitance and the overlaps fall to between 0.06 and 1.8%.
     - Blocks the band edge and overlap rows
     - Half-circuit inductances of 2.57, 1.98 and 1.48 nH, 0.62 pF a node at code 0, a 0.27 pF bank span and 36 fF of varactor range. Bank units have no side under 5 um.
     - ``bands`` at tt, ss_1v62_m20 and ff_1v98_85
   * - R2
     - At WINDOW = 2 the low-band centre counts 13 or 14 against a target of 14 and the middle band 15 or 16. A 13 against 15 tie keeps the middle band, which cannot reach 3.54 GHz.
     - Blocks ``search_tt`` and ``search_model``
     - Both PRESC edges are counted in two counters, and TARGET is given in edges.
     - Icarus mode-search test with a swept PRESC phase, ``search`` at tt
   * - R3
     - With its gate on the tank and its body on VSS, the varactor stays out of inversion above VTUNE = 0.5 V, so it is flat at the calibration point and tunes only downward.
     - Blocks fine tuning
     - The gate is AC-coupled by a MIM capacitor and biased through res_high_po.
     - ``bands`` prints the frequency at VDD/2 and VDD/2 +- 0.3 V in each mode
   * - R4
     - In even mode the idle inner pairs see full antiphase swing, which adds about 22 fF a node and lowers the low band's top by 1.7%.
     - Blocks ``overlap_low_mid``
     - The capacitance is budgeted for each mode (0.64 pF a node at code 0 in even mode).
     - ``overlap_low_mid`` in ``bands`` at every corner
   * - R5
     - A mode switch sized for 30 ohm at ss is 64 to 160 um wide. A gate held by a logic driver makes its capacitance a lossy RC, and the switch turns off at each swing peak.
     - Costs swing, noise and capacitance
     - Switches are sized for the mismatch current only (about 100 ohm), and each gate is fed through about 20 kohm of res_high_po so that it follows the tank.
     - ``swing`` and ``phase_noise`` at every corner
   * - R6
     - A bands run of 144 separate 30 ns points with about 190 BSIM4 devices takes 18 to 29 minutes a corner.
     - Blocks the 30-minute CI aim
     - One start-up for each mode, with CODE and VTUNE stepped inside the same transient. The search targets run as separate ngspice processes.
     - Wall time of each bench in the CI run
   * - R7
     - At ff the buffer sees about 150 fF a side and 14.8% low poly resistance at 5.4 GHz, so a 2 mA pair gives 0.65 Vpp, and A1 alone does not switch the pair fully.
     - Costs swing margin at ff
     - 2.4 mA tail, at most 120 fF a side, and an input pair that switches fully on 0.2 V peak.
     - ``swing`` at every corner, buffer bench at 5.4 GHz
   * - R8
     - Charge injected only at the tank misses the tail's noise, which passes the 10 ns gate filter at 1 MHz and is raised 1,600 times by a mirror ratio of 40.
     - Costs noise margin, risks the stretch row
     - Common-mode injections at M and the tail's .noise are part of the estimate.
     - ``noise`` prints the share of each source
   * - R9
     - A dead oscillator counts zero, the search ties to the middle band, and DONE rises at code 0 with no error.
     - Cosmetic
     - A FAIL output with DONE when the last count is zero or more than two code steps from TARGET.
     - Not built yet: comes with the code search
   * - R10
     - A top edge that meets 4.99 GHz at ss reaches 5.4 to 5.5 GHz at ff, so the first TSPC stage sees up to 2.75 GHz.
     - Costs margin on ``whole_modes`` at ff
     - CML divider to 5.6 GHz, converter and first TSPC stage to 2.8 GHz at ss.
     - ``whole`` at code 0 in every mode at every corner, prescaler bench at 5.6 GHz

Second review
-------------

A second reading of the plan found the two cases below. Each was checked with the shortest run that shows it, on the schematic. The C-V figures of S1 come from a DC sweep of the plan's varactor with the kit's corner models, run once outside CI. The capacitance and spread figures of S2 come from runs of the core made while it was designed. Neither run is kept in the repository. The rows that cover both cases run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With its gate biased straight from VDD, the varactor's C-V midpoint does not track VDD/2, where calibration leaves the loop. A DC sweep of the plan's device (W = 16 um, L = 0.5 um) put the midpoint at VTUNE = 0.89, 1.08 and 1.22 V at ss_1v62_m20, tt and ff_1v98_85, against VDD/2 of 0.81, 0.90 and 0.99 V. The case as found put it near 0.67 V at ss, which the run did not bear out, but the varactor is lopsided either way, and fine_over_step taken over the whole VTUNE range does not see it.
     - Blocks fine tuning, unseen by the row as planned
     - The gate is biased from a replica nfet_01v8 with the same body effect, whose source sits near VDD/2, so that 39 to 45% of the range lies below VDD/2 at the three corners. fine_over_step is measured as twice the smaller one-sided range from VDD/2 over the step to the next code. The limit is unchanged.
     - ``fine_covers_step`` in ``bands`` at every corner, and the frequencies at VDD/2 and VDD/2 +- 0.3 V that ``bands`` prints
   * - S2
     - The per-node items of the budget add up to 0.42 pF, not the 0.62 pF that sets the bands. The core sized for its job measured about 0.44 pF a node at code 0, which would leave 3.40 to 3.63 GHz uncovered. A fixed MIM capacitor would track the kit's MIM corners (+13.6% at ss, -12.6% at ff) and eat the edge margins.
     - Blocks the band edge rows
     - A fixed nfet_01v8 capacitor of 175 fF a node, gate on VDD and channel on the tank, in each cap_bank quarter. It moves by -0.6% at ss and -0.5% at ff. The coil keeps its 2.57, 1.98 and 1.48 nH.
     - ``bands`` at every corner

Third review
------------

The first circuit was reviewed once it had landed, with runs of its own fixture and netlists. Each case below was run again after its fix. Unless a row says otherwise, the figures of the fix come from ``signoff sim`` runs of the benches named, with the drawn core simulated from its merged C-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_1v62_m20, VTUNE at VDD/2, code held at 7 and then set to 8, odd mode read 4.4795 GHz 1.5 to 4 ns after the change and 4.5379 GHz after 270 ns. The off bottom plates recharged through pull-ups of W = 0.42 um and L = 0.5 to 2 um, so every code figure of ``bands`` depended on the sweep's history.
     - Biases every code figure and any model fitted from them
     - Each pull-up is L = 0.15 um and sized to its bottom plate (W = 0.84, 0.5, 1 and 1.7 um), so every plate recharges with about the same time constant. On the schematic with the fixed capacitor still in, the ``codes`` bench gave 5.8, 10.8 and 5.1 ns to 0.1% at tt, ss_1v62_m20 and ff_1v98_85, against 26.0, 46.5 and 16.3 ns for 7 to 8 before the fix. On the drawn core it gives 10.0 ns at ss_1v62_m20. The worst change is even mode from code 15 to 0, where the tank's common mode still moves after the plates have settled. The bank quarter's parallel resistance at code 0 and 4.5 GHz falls from 7.0 to 2.3 kohm at tt, which costs 0.6 to 2.8% of swing at code 8. ``bands`` steps its codes in Gray order, one bit at a time, and holds each for 10 ns. At ss_1v62_m20 it reads odd code 8 at 4.5186 GHz and even code 8 at 3.3568 GHz, against 4.5186 and 3.3574 GHz from ``codes``, which holds each code for 30 ns. A calibration FSM must wait longer than ``code_settling`` before each count.
     - ``code_settling`` (own row, at most 15 ns) at every corner
   * - T2
     - At ff_1v98_85, odd mode, code 0, VTUNE at VDD - 0.2 V, the frequency read 5.3146, 5.3545, 5.3611 and 5.3631 GHz at a maximum step of 10, 5, 2.5 and 1.25 ps, so ``bands`` at 5 ps read about 0.17% low at the top of the range and ``search`` at 10 ps about 0.9% low.
     - Biases every frequency figure by a stated amount
     - ``bands`` takes its maximum step as a deck parameter and was run at 5 and 2.5 ps on the same circuit at ff_1v98_85. The 5 ps figures read low by 0.122% (f_max), 0.045% (f_min), 0.05 to 0.105% (the code-8 prints) and 0.117% (odd code 0 at VDD/2), and the overlaps moved by less than 0.005 points. Extrapolated to a zero step, f_max reads about 0.16% low, ten times less than its margin, so 5 ps stays. The tt pair was not run on one circuit, so no tt bias is stated. ``search`` keeps 10 ps, because its decisions tolerate one edge in a count.
     - The ``max_step`` parameter of ``bands`` (``--at max_step=2.5p``), run outside CI
   * - T3
     - 30 fF more on each tank node lowered the overlaps at ff_1v98_85 to 2.38% and 3.05%. For the 4.99 GHz channel to calibrate within 1%, odd mode at code 0 and VDD/2 must reach 4.94 GHz at ss_1v62_m20, and even mode at code 15 and VDD/2 must reach down to 3.434 GHz at ff_1v98_85. The first extraction of the drawn core then put 158 to 162 fF of wiring on each tank node, and odd mode at code 0 fell from 5.339 to 4.706 GHz in the core bench at tt.
     - Blocks the band edge, overlap and calibration rows
     - The 175 fF fixed nfet capacitor of each bank quarter was removed, because the drawn wiring takes its place, and every coil inductance was raised by 2% (the centre loop by a further 2%) to centre the bands on the drawn core. The half-circuit inductances are now 2.62, 2.06 and 1.51 nH.
     - ``reach_top_channel`` and ``reach_bottom_channel`` (own rows) and the band rows at every corner, on the extracted core
   * - T4
     - The injections at M were 5 ns apart, while the pairs' gate bias (about 21 kohm and 133 fF) and the tail node take several ns to settle after a common-mode kick, and the ISF at M moved fivefold with the settling time.
     - Makes the tail's share of the estimate uncertain
     - The M injections now follow those at A1 at a spacing set by a deck parameter (20 ns by default), and the bench prints ``m_spacing_ns`` and the change of the ISF at M between two readings. Not repaired: at tt, h_dc at M still moved by +140%, -79% and +148% (even, expansion, odd) from 10 to 20 ns, and h_rms by +270%, +53% and +67% from 20 to 40 ns. pn_worst was -118.27 dBc/Hz at 20 ns and -108.92 at 40 ns, both within the -102 limit. Two runs that differed by one injection time of 10 fs gave phase traces that parted by 0.1 to 0.8 mrad after 80 ns, as much as the 0.3 mrad step of a 2 fC injection, so the floor is numerical and not a settling time. A trial outside the repository ran the reference with the same injection plan at zero charge, so that both runs take the same time steps, raised the charge to 10 fC at A1 and 5 fC at M, and added a run at -q: the reference and injected phases then agreed exactly before the first injection, and the +q and -q steps mirrored within 4%, but its M injections drifted off their phases, and the doubled-spacing run was not made. That bench is not the one in this repository. A third attempt, also outside the repository, put the M injections first, took each sample as half the phase between a +q and a -q run on the same time points, placed each injection from a zero-charge pilot (within 1 degree), and fitted the slow creep after each M kick as a step with an exponential tail. Read offline from its 40 ns run, the ISF at M changed by 0.4%, 0.0% and 0.4% (h_rms) and 3.3%, 0.0% and 1.2% (h_dc) between 20 and 40 ns, with pn_worst -120.56 dBc/Hz. Both bench runs of it stopped in even mode, where no tail time constant between 1 and 400 ns fits the 17 ns windows of the 20 ns spacing, so the bench never printed those figures and the change was not taken in.
     - Closed by U2 of the fourth review below, whose bench no longer sets an injection spacing at M; ``make noise-convergence`` records the estimate's convergence
   * - T5
     - One master load of ``cml_div2`` was drawn 2% long only so that a run without mismatch left the balanced state.
     - Leaves an asymmetry in a cell that will be drawn with the core
     - Both loads are equal. The benches start each divider with a seeded trrandom differential current of 0.5 uA on its master latch, about the thermal noise of one load. The prescaler bench divides by 32.000 at 5.6 and 3.2 GHz at tt, ss_1v62_m20 and ff_1v98_85, and ``whole`` at tt divides in all three modes (31.984 to 32.005) and in all eight mismatch samples.
     - ``prescaler_top_ratio``, ``whole_modes`` and ``whole_modes_mismatch``
   * - T6
     - ``noise.tcl`` and ``search.tcl`` wrote their decks line by line, and ``search.tcl`` kept a second ngspice runner beside ``decks::run``.
     - Two runners and decks hidden in code
     - The noise decks are ``noise_transient.spice`` and ``noise_spectra.spice`` around ``noise_circuit.spice``, and the search deck is ``search.spice``, all prepared by ``decks::prepare``. ``decks::run`` streams each run into its log, prints its wall time and runs at most three ngspice processes a bench. ``search`` at tt gave no wrong mode.
     - ``search_tt`` and ``phase_noise``
   * - T7
     - ``bands`` held each VTUNE point for 4 ns, while the varactor gate settles with a time constant of about 6 to 14 ns after a VTUNE step, so each point was read before the kick had gone.
     - Understates the tuning range and gain
     - VTUNE is the outer loop of ``bands``. Each level is held for 40 ns, about three of the slowest varactor time constants, and the sixteen codes are stepped inside it. A held run (``--at held=1``, from ``bands_held.spice``) holds code and VTUNE from time zero at 14 points, among them code 0 just after the 0.7 V tune step and code 8 just after the 0.3 V steps, and agrees with ``bands`` within 0.066% at tt. A ``bands`` run now takes 320 s at tt alone against 151 s, because its 50 reads of 12 ns fill 600 ns of the 760 ns run.
     - ``fine_covers_step`` and the held run outside CI

Fourth review
-------------

The signed-off circuit was reviewed for the figures that must hold on silicon. U1 to U3 concern the phase-noise estimate and the noise at its causes. Unless a row says otherwise, the figures of each fix come from the clean-clone CI run of commit 6220b70 named in the README, at every corner that its bench runs, with the drawn core simulated from its merged C-only extraction and the other blocks from their schematics. The first cuts and attempts that a row names were run with ``signoff sim`` on intermediate commits of this change, which the history does not keep, or on copies, as ``doc/phase_noise.rst`` and ``doc/design_failures.rst`` say.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Each varactor gate carried about 34.9 nV/rtHz at 1 MHz at tt (the replica device, its flicker and the 20 kohm bias resistor), and the gate moves the varactor as VTUNE does at 0.86 of its effect (157 MHz/V in odd mode at tt). The estimate did not count it; review put the four networks near -115.6 dBc/Hz in odd mode at tt.
     - Serious: close to the stretch row
     - The gate takes its bias through a resistor from a filtered replica: 480 kohm and a 15 pF MOS capacitor (pole near 21 kHz) after the replica, then 3.3 kohm (res_high_po_0p69, 6 um) to the gate, 7.4 nV/rtHz at 1 MHz. A first cut at 1.7 kohm cost 11 to 15% of the swing and left odd mode at code 15 silent at ff_1v98_85 together with the rebuilt pairs (``doc/design_failures.rst``); 3.3 kohm halves that loading. A pseudo-resistor would hold the gate for tens of us after a shift of the tank's common mode, longer than a calibration count, and the gate DC-coupled to the tank was not tried. The noise bench counts each network as frequency modulation, from the pushing of 4 uA into every varactor gate: at the nine band centres the gate networks' share is -126.4 to -133.1 dBc/Hz, 7.3 to 12.2 dB below the tank's (least margin in odd mode at tt). The varactor group as a whole, with the near-carrier noise of its loading, is 5.3 to 8.3 dB below the tank's, short of the 6 dB aimed at in even and odd mode at tt and ff_1v98_85. R1 sets the loading's noise as 1/R1 and the gates' as R1, and the two are near equal at 3.3 kohm: R1 doubled to 6.5 kohm, the third recorded attempt, raised the group's share by 0.5 to 1.2 dB at tt (``doc/phase_noise.rst``), so the budget stays open in ``signoff/pending`` as ``noise_varactor_share``.
     - ``noise`` (``MODE_pn_varactor_gate_dbc``), ``bands`` and ``codes`` at every corner
   * - U2
     - The estimate did not converge (T4): the tail's share in expansion mode at tt moved 6 dB for each halving of the injected charge, because the fixture's seeded ``trrandom`` sources stopped updating at a later injection in the injected run and not in the reference, and the bench read the frequency offset that this left as sensitivity at M. A separate fault was found while this was mended: ``.noise`` ran at an operating point where EN was still low, so the tail and pairs were off and their densities were those of idle devices.
     - Serious: sets the CI figure
     - The runs of a pair carry no random source: the oscillator starts from a deterministic current pulse, with EN high from the operating point on, and the bench stops when the swing moves more than 3% over the injections. The offset term comes from pushing a DC current of 200 uA into M (h_dc = 2 pi df/dI), which has no numerical floor, and the white terms from eight injections of 2 fC at A1 and at M in 4 ns windows at a 2 ps step. The pair devices' white noise is weighted by their conduction over the cycle. ``make noise-convergence`` records each sensitivity and share against halved and doubled charge and pushing, a halved step and 40 ns windows at M, and the tank's share against a seeded transient-noise run (``doc/phase_noise.rst``). The pushes are six segments, so that the interaction of the M and varactor pushes falls on no factor (a four-segment design folded it onto the switch and buffer gates' factor). In the clean-clone CI run named in the README the bench took 423 to 429 s of CPU and 413 to 431 s of wall time a corner (GNU time of its ngspice runs), against about 1,490 s of wall time a corner in the CI run of 1003544. Run beside each other at tt on one machine under GNU time, the bench of 6220b70 took 368 s of CPU and that of 1003544 1,277 s, 0.29 of it.
     - ``noise`` at every corner, ``make noise-convergence`` outside CI
   * - U3
     - The tail's gate filter had its corner near 40 MHz, so the reference's noise at 1 MHz reached M multiplied by the mirror ratio (218 pA/rtHz at tt). Switching the tail's source at EN kicks 0.3 to 0.4 pC onto its gate, which a slow filter takes hundreds of ns to recover, and the settle bench reads within 80 ns.
     - Serious: sets the tail's share
     - A 2 Mohm and 52 pF gate filter (corner near 1.5 kHz), a MOS capacitor that gives back the channel charge at enable, and a timer that bypasses the filter resistor while EN is low and for about 90 ns after it rises. The tail is now 23 times its master (4.6 mA) for a larger swing. The settle bench reads the tail gate 50 ns after enable against its operating point with EN high, against 3 mV: 0.196 mV at tt, 0.784 mV at ss_1v62_m20 and 0.025 mV at ff_1v98_85. The tail's share is now its white noise near twice the carrier, -127.8 to -132.4 dBc/Hz over the nine band centres; it lies 8.0 to 13.9 dB below the tank's, under the 10 dB that was aimed at in six of the nine (every centre at tt and ff_1v98_85). A capacitor on M met the 10 dB (2 pF, the third recorded attempt) but raised the tank's and core's shares and pn_worst with them (``doc/phase_noise.rst``), so the budget stays open in ``signoff/pending`` as ``noise_tail_share``.
     - ``tail_gate_at_enable`` (own row, at most 3 mV) and ``settling`` at every corner, ``noise`` (``MODE_pn_tail_dbc``)
   * - U4
     - With EN high and no pair on, the tank sat at VDD and the AC-coupled buffer recovered at its bias time constant.
     - Blocks ``settling``
     - Tail gated by the pair enables, buffer reference gate on M.
     - ``settling`` at every corner
   * - U5
     - A buf_2 could not hold a loaded pair enable at VDD at ss_1v62_m20, so bands started late and the model's search disagreed.
     - Blocks ``search_model``
     - Pair enables buffered in the macro, start-up fitted from the mode lines.
     - ``search_model_match``, ``make searches``
