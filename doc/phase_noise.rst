Phase noise
===========

The phase noise of Lowtrio at 1 MHz offset is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ``noise`` bench (``bench/noise.tcl``) makes it at the centre of each band (code 8, VTUNE at VDD/2) from two kinds of sensitivity, taken from transients of the whole macro with its drawn core extracted, and the noise densities of every device from ``.noise`` at the operating point.

Method
------

Each noise source is referred to a node as a current (the Norton current that ``.noise`` gives there) or, for a gate that modulates a capacitance, as a voltage. For uncorrelated sources the single-sideband phase noise is

    L(fm) = 10 log10( sum of [ h_rms^2 S(f0) + h_dc^2 S(fm) ] / (2 (2 pi fm)^2) )

where S(f0) is a source's density near the carrier (near twice the carrier at the centre tap M, where the tail's noise enters) and S(fm) its density at the offset.

- h_rms is the RMS of the varying part of the impulse sensitivity function (ISF), taken by injecting 2 fC at eight phases at A1, and at M, in 4 ns windows, against a reference run on the same time points. The mean of those samples is printed but not used, because a 4 ns window sees only part of the slow common-mode response.
- h_dc is 2 pi df/dI, the pushing of the frequency by a DC current into the tank. A current into A1 and one into M are the same at the offset, because the coil joins the tank nodes and M at low frequency. The bench pushes 200 uA into M and reads the settled frequency.
- The varactor, mode-switch and buffer gates modulate a capacitance without a DC current, so their noise enters as frequency modulation: h_dc = 2 pi K / N for a group of N gates whose common push moves the frequency by K Hz per volt of gate voltage, with S(fm) the density of the sum of the N gate voltages from the group's own devices. The bench pushes a small DC current into every gate of the group and reads the gate voltage and the frequency. The switch and buffer gates share one push, so each of their two sensitivities is a bound that gives the other group nothing.

The pushes are six held segments of 12 ns, so that one run gives all three sensitivities: M and the varactor gates over the first four in the four sign pairs of a full two-factor design (M ++--, varactor gates +-+-), whose interaction falls on the fourth contrast and on neither factor, then the switch and buffer gates alone, up and down, over the last two. A four-segment Hadamard design folded the interaction of the M and varactor pushes onto the gates' factor, where it was larger than the gates' own effect (the convergence record below). Each segment is read over its last 6 ns: the frequency from the tank's rising crossings, and each probe averaged over whole carrier periods, because the probes carry the carrier. ``.noise`` runs at the DC operating point with EN held high, which is an upper estimate of the cyclostationary device noise.

- The pair devices switch every cycle, so their white noise near the carrier is weighted by their conduction. A device's channel noise follows its conductance g = gm + gds, and the ISF at its drain follows the slope of the drain voltage, so its density counts by w = mean(v'^2 g) / (mean(v'^2) g_op), taken over the injection span of the reference run, which saves gm and gds of every pair device on a tank node. g_op is the conductance at the operating point, where ``.noise`` took the density. The bench prints the mean weight of the conducting devices (``MODE_pair_weight``) and the core's share at the operating point without it (``MODE_pn_core_op_dbc``). gm + gds stands for the BSIM4 channel noise, which is nearer the channel conductance in triode, where a device sits at the bottom of its drain swing and the slope is small. Every other device, the pairs' flicker noise at the offset among them, keeps its operating-point density. The runs start from a deterministic current pulse into A1 and carry no random source, because a ``trrandom`` source can stop updating in one run of a pair and not in the other, and the bench would read the frequency offset that this leaves as sensitivity.

Sources
-------

Every device inside the macro is counted once, in the group of the instance that holds it. The bench's own sources (supply resistance, reference, VTUNE and control-line drivers, the radio's divider load) are left out, because they belong to the integrator.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Near the carrier
     - At the offset
   * - tank
     - coil losses, capacitor bank
     - h_rms at A1
     - h_dc at A1
   * - core
     - negm pairs with their gate bias
     - h_rms at A1
     - h_dc at A1
   * - tail
     - tail mirror and its reference
     - h_rms at M, at twice the carrier
     - h_dc at M
   * - varactor
     - varactors with their gate networks
     - h_rms at A1
     - h_dc at A1, and the gates' frequency modulation
   * - switch
     - mode switches with their gate resistors
     - h_rms at A1
     - h_dc at A1, and the gates' frequency modulation (bound)
   * - buffer
     - CML buffer, its dummies and the prescaler's divider
     - h_rms at A1
     - h_dc at A1, and the gates' frequency modulation (bound)

Results
-------

The noise bench in the clean-clone CI run of commit 046b9be named in the README (extracted core, schematic blocks around it), dBc/Hz at 1 MHz from the carrier at code 8 and VTUNE at VDD/2. "Varactor gates" is the frequency modulation of the four gate networks, which the varactor group also holds; "core at op" is the core's share without the conduction weight of the pair devices.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - GHz
     - Vpp
     - tank
     - core
     - core at op
     - tail
     - varactor
     - varactor gates
     - switch
     - buffer
     - total
   * - tt, even
     - 3.5007
     - 2.237
     - -123.58
     - -112.25
     - -111.88
     - -130.87
     - -129.20
     - -132.02
     - -130.06
     - -134.93
     - -111.72
   * - tt, expansion
     - 4.0417
     - 1.875
     - -120.92
     - -112.49
     - -111.74
     - -129.08
     - -127.07
     - -129.16
     - -130.15
     - -133.67
     - -111.61
   * - tt, odd
     - 4.7130
     - 1.705
     - -119.99
     - -112.45
     - -111.59
     - -126.85
     - -125.71
     - -127.30
     - -130.82
     - -131.96
     - -111.36
   * - ss_1v62_m20, even
     - 3.3850
     - 2.285
     - -121.86
     - -111.45
     - -110.82
     - -131.96
     - -129.24
     - -133.09
     - -126.13
     - -130.99
     - -110.80
   * - ss_1v62_m20, expansion
     - 3.8994
     - 1.889
     - -117.58
     - -110.23
     - -108.93
     - -130.79
     - -126.02
     - -130.08
     - -120.23
     - -129.76
     - -108.99
   * - ss_1v62_m20, odd
     - 4.5461
     - 1.701
     - -120.15
     - -113.53
     - -112.19
     - -128.39
     - -126.40
     - -128.06
     - -126.86
     - -131.80
     - -112.18
   * - ff_1v98_85, even
     - 3.6325
     - 2.057
     - -122.45
     - -111.37
     - -111.26
     - -130.38
     - -127.76
     - -130.80
     - -130.80
     - -134.71
     - -110.84
   * - ff_1v98_85, expansion
     - 4.2007
     - 1.719
     - -119.45
     - -110.44
     - -110.12
     - -128.04
     - -125.63
     - -128.08
     - -130.83
     - -131.98
     - -109.69
   * - ff_1v98_85, odd
     - 4.8971
     - 1.559
     - -118.49
     - -110.19
     - -109.79
     - -125.93
     - -124.43
     - -126.39
     - -131.48
     - -130.29
     - -109.29

pn_worst is -111.36 at tt, -108.99 at ss_1v62_m20 and -109.29 dBc/Hz at ff_1v98_85, against the stretch row's -108 and the limit of -102. The pairs set it: their white noise near the carrier lies 6.6 to 11.3 dB above the tank's share at every band centre. At tt their offset part, the noise of their bias network and their flicker through the pushing by a current into the tank, is -117.5, -121.9 and -124.9 dBc/Hz (even, expansion, odd), 4.4 to 13.1 dB below their white part at the operating point (computed with the bench's own procedures from the tt run of the CI run of 6220b70, from its pushing at M and the core's densities at the offset, and not computed again for the run above). A version with the pairs' bias resistances halved did not lower the estimate (``doc/design_failures.rst``). The conduction weight of the pair devices is 0.80 to 0.88 at tt, 0.71 to 0.79 at ss_1v62_m20 and 0.91 to 0.97 at ff_1v98_85, where the swing is smallest against the pairs' overdrive; it lowers the core's share by 0.1 to 1.3 dB. Every other device keeps its operating-point density, so those shares are upper estimates.

The tail's share is its white noise near twice the carrier, 80% of it from the tail device's channel, and lies 6.9 to 13.2 dB below the tank's, under the 10 dB aimed at in seven of the nine band centres (all but even and expansion mode at ss_1v62_m20). In the CI run of 6220b70, before the tail was gated by the pair enables and the buffer's reference gate was coupled to M, it lay 8.0 to 13.9 dB below the tank's, and at tt it has risen by 0.6 to 1.9 dB since. The six devices of the enable gate give 0.08 to 0.11% of the tail's noise power at M near twice the carrier in the CI run of a35aaa1, and the cause of the rest of the rise was not studied. The enable driver, which now sources the pairs' bias networks from VDD in place of the enable pins, moved the least margin (tt, odd) from 7.0 to 6.9 dB. The three attempts below were made while the circuit of 6220b70 was designed. A 5.4 pF capacitor on M took it 5 to 15 dB lower, but raised the core's and the tank's shares by 1.0 to 2.6 dB (h_rms at A1 moved by 1 to 4% only, and the cause was not studied further), and pn_worst rose to -109.09 at tt and -107.8 dBc/Hz at ff_1v98_85 (``signoff sim`` on an intermediate commit of this change, not kept in the history); it was reverted. A third attempt, a 2 pF MIM capacitor on M (``cap_mim_m3_1``, 32 by 32 um, in the schematic and the extraction of a copy), met the 10 dB at tt: the tail's share fell to -135.18, -139.41 and -142.95 dBc/Hz (even, expansion, odd), 11.4 to 24.3 dB below the tank's, against 8.0 to 9.5 dB in the base run of ``make noise-convergence`` below, whose bench differs from that of the attempt's run only in the switch and buffer gates' pushing segments. But the tank's share rose by up to 1.3 dB (odd: -118.65 against -119.96) and the core's by 0.4 to 1.3 dB, and pn_worst at tt rose from -111.37 to -110.16 dBc/Hz (``signoff sim`` of the noise bench at tt on an intermediate commit of this change, not kept in the history, with the capacitor added, extracted core, schematic blocks); a smaller total is worth more than the tail's margin, so it is not in the design. Three attempts are recorded, and ``noise_tail_share`` stays open in ``signoff/pending``. The varactor gate networks' share lies 7.3 to 12.5 dB below the tank's, and the varactor group with the near-carrier noise of its 3.3 kohm loading 5.3 to 8.4 dB below it, under the 6 dB aimed at in even and odd mode at tt and ff_1v98_85. The gate resistor R1 sets both parts, the loading's noise as 1/R1 and the gates' frequency modulation as R1, and at 3.3 kohm they are already near equal (even mode at tt: loading about -132.3, gates -132.0 dBc/Hz), so the sum is near its least for this topology. A third attempt, R1 doubled to 12 um (about 6.5 kohm, in the schematic and in the extracted netlist of a copy, without a redrawn layout), confirmed it: the gates' share rose by 2.2 to 2.4 dB and the varactor group's by 0.5 to 1.2 dB (odd mode at tt: -124.44 against -125.68 dBc/Hz, 4.3 dB below the tank's), while the swing rose 2 to 3% (``signoff sim`` of the noise bench at tt on the same intermediate commit with that change). With the coupling capacitor and the varactor as they are, no value of R1 reaches the 6 dB, because the sum of the two parts is least where they are equal; the gate DC-coupled to the tank, which has no bias resistor, was not tried. Three attempts are recorded, and ``noise_varactor_share`` stays open in ``signoff/pending``.

Convergence
-----------

``make noise-convergence`` runs the noise bench at tt five times: the base run (2 fC, 200 uA at M, 4 uA a varactor gate, 1 uA a switch or buffer gate, 2 ps maximum step, 4 ns windows at M), ``half`` and ``double`` (``--at scale=0.5`` and ``2``, which scale the injected charge and every push together), ``step`` (``--at max_step=1p``) and ``long_m`` (``--at m_window=40n``, eight injections at M 40 ns apart). It compares every sensitivity and share of each mode with the base run against 10% and 0.5 dB, and the mean ISF at M over the 40 ns windows with the pushing at M against 2 dB, then runs the drift check of the next section. The record below is from its run on a clean clone of commit 6220b70 (extracted core, schematic blocks), which ran the five noise runs and then the drift check, and ended with "every figure within its bound" and exit status 0. It was not run again after the tail was gated by the pair enables and the buffer's reference gate was coupled to M.

.. list-table::
   :header-rows: 1

   * - Change against the base run
     - half
     - double
     - step
   * - h_rms at A1
     - -0.1 to +0.3%
     - -0.2 to 0.0%
     - -0.5 to -0.1%
   * - h_rms at M
     - -1.7 to +1.3%
     - -0.7 to +0.9%
     - -1.5 to +1.4%
   * - h_push (pushing at M)
     - -0.3 to -0.1%
     - +0.5 to +1.0%
     - -0.1 to 0.0%
   * - varactor gates' pushing
     - 0.0 to +0.2%
     - -0.2 to -0.1%
     - -0.1 to 0.0%
   * - switch and buffer gates' pushing, even mode (a bound)
     - -1.2 to -1.1%
     - +0.4 to +0.6%
     - -0.3 to +0.2%
   * - tank, core, tail, varactor, switch and buffer shares
     - -0.15 to +0.10 dB
     - -0.06 to +0.07 dB
     - -0.11 to +0.11 dB
   * - total
     - 0.00 to +0.03 dB
     - -0.02 to 0.00 dB
     - -0.04 to 0.00 dB
   * - pn_worst, dBc/Hz (base -111.37)
     - -111.35
     - -111.39
     - -111.41

In ``long_m`` the mean ISF at M over 40 ns windows agrees with the pushing at M within -0.50, +0.20 and 0.00 dB (even, expansion, odd), and pn_worst reads -111.36 dBc/Hz. Every sensitivity that the estimate relies on, every share and the total are within their bounds, and the finding of T4 (``noise_isf_m``) is closed.

The switch and buffer gates share one push factor, whose pushing is a bound. Since the bench pushes them in two segments of their own, their pushing in even mode, where the buffer gates' share is largest (-139.2 to -139.4 dBc/Hz over the five runs), moves by at most 1.2% between the runs; an earlier four-segment design folded the interaction of the M and varactor pushes onto this factor and moved it by up to 305%. In expansion and odd mode these gates move the frequency by 0.1 to 2.4 MHz/V, so that the pushes of 4 to 43 mV move it by 30 kHz at most, and the reading moves by 9 to 17% in expansion mode in ``half`` and ``double`` and changes sign in odd mode between the runs; the record lists these readings as over their bound, and they are bounds only. The gates' own shares there are -150.5 to -185.7 dBc/Hz over the five runs, 39 dB or more below the total, and the switch and buffer groups' shares moved by at most 0.05 dB. Every figure that the record judges is within its bound, and the drift step of the same run passed (next section).

Transient-noise check of the tank's share
-----------------------------------------

The drift check (``drift::main`` in ``bench/noise_drift.tcl``, the last step of ``make noise-convergence``) runs the oscillator for 1.2 us at a 1 ps step with the fixture's four seeded ``trrandom`` tank-noise sources as its only noise, twice with different seeds, and reads the diffusion D of the phase difference between the two runs (D / (4 pi^2 fm^2) is the phase noise at fm that the sources make). It fails if a source stops updating in any 20 ns window, and if the tank's share scaled from the drift differs from the estimate's by more than 2 dB. It ran in all three modes at tt on the base run of the record above, as the last step of the same ``make noise-convergence`` (commit 6220b70, extracted core, schematic blocks): every source kept 800 updates in every 20 ns window in all six runs, and the tank's share from the transient agrees with the estimate within 0.76 dB.

.. list-table::
   :header-rows: 1

   * - Mode
     - D, rad^2/s
     - drift's phase noise / predicted, dBc/Hz
     - tank's share, transient / estimate, dBc/Hz
     - difference, dB
   * - even
     - 48.9
     - -119.07 / -118.55
     - -124.05 / -123.49
     - -0.56
   * - expansion
     - 91.9
     - -116.33 / -116.79
     - -120.43 / -120.88
     - +0.45
   * - odd
     - 116.8
     - -115.29 / -116.05
     - -119.20 / -119.96
     - +0.76

Each drift run took 1,038 to 1,055 s of user and system CPU (GNU time of its ngspice run) and 1,044 to 1,070 s of wall time, three runs at a time.

CPU time of one noise run at tt, from the GNU time of its ngspice runs, in the record above: 341 s (base), 344 and 341 s (half, double), 696 s (step) and 1,111 s (long_m). On the same machine and at the same time, two ``signoff sim`` runs of the noise bench at tt under GNU time, each with its own three ngspice processes and three drift runs of that record beside them, took 368 s of user and system CPU on 6220b70 and 1,277 s on 1003544, whose bench the rebuild replaced: 0.29 of it (wall time 159 s and 451 s). The bench of 1003544 took about 1,490 s of wall time a corner inside the CI run of 1003544 on another machine.
