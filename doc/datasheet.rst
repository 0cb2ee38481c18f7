Lowtrio datasheet
=================

Lowtrio is a tri-band LC VCO hard macro for SKY130 (sky130A). One coupled coil gives three bands through its even, expansion and odd modes, so no switch sits in series with the coil. Each band is tuned coarsely by a 4-bit MIM bank and finely by a varactor. A CML buffer drives the radio's divider, and a divide-by-32 prescaler lets the calibration FSM count the frequency against a 32 MHz reference at start-up.

Features
--------

* 3.40 to 4.99 GHz in three overlapping bands, with at least 2% overlap at every corner
* 4-bit binary MIM bank and a varactor whose range exceeds the largest code step
* CML output into the radio's divider, and a CMOS prescaler output at f/32
* calibration FSM in SystemVerilog: mode search, successive-approximation code search, FAIL on a dead oscillator or an unreachable target
* real-number SystemVerilog model with parameters fitted from transistor runs at each corner
* drawn core (pairs, switches, bank, varactor) of 67,392 um2, DRC and LVS clean

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range
     - Function
   * - VDD, VSS
     - supply
     - power, ground
     - 1.62 to 1.98 V
     - supply
   * - IREF
     - in
     - analog
     - 100 uA
     - reference current, drawn out of the pin
   * - EN
     - in
     - digital
     - CMOS
     - tail and bias enable
   * - EN_OUTER, EN_INNER
     - in
     - digital
     - CMOS
     - pair enables, buffered inside the macro
   * - SW_EVEN, SW_EXP, SW_ODD
     - in
     - digital
     - CMOS
     - mode switches
   * - CODE3..CODE0
     - in
     - digital
     - CMOS
     - bank code, a set bit lowers the frequency
   * - VTUNE
     - in
     - analog
     - 0.2 V to VDD - 0.2 V
     - fine tuning, calibrated at VDD/2
   * - PRESC_EN
     - in
     - digital
     - CMOS
     - prescaler enable, low after calibration
   * - OUTP, OUTN
     - out
     - analog
     - CML
     - output to the radio's divider
   * - PRESC
     - out
     - digital
     - CMOS
     - f/32 while PRESC_EN is high

The mode lines select the band as follows.

.. list-table::
   :header-rows: 1

   * - Band
     - Mode
     - EN_OUTER, EN_INNER, SW_EVEN, SW_EXP, SW_ODD
   * - low
     - even
     - 1 0 1 0 0
   * - middle
     - expansion
     - 0 1 0 1 0
   * - high
     - odd
     - 1 0 0 0 1

The tail runs only while EN and EN_OUTER or EN_INNER are high. With EN high and no pair enabled, as the calibration FSM holds the lines in reset, the macro draws no tail current and the tank rests near VSS, as it does with EN low.

Operating conditions
--------------------

Every figure holds from 1.62 to 1.98 V and from -20 to 85 C. The corners are tt (1.8 V, 27 C), ss_1v62_m20 (ss, 1.62 V, -20 C, high R and C) and ff_1v98_85 (ff, 1.98 V, 85 C, low R and C). The output drives the input of one cml_div2, the radio's divider. Drive each control line from a sky130_fd_sc_hd buffer of drive strength 1 or more. Every control input is a CMOS gate, and the pair enables are buffered inside the macro, so the bias current of the pairs comes from VDD and not from the pins. The settling figures were read with sky130_fd_sc_hd__buf_1, the weakest of these, on every line. The code settling figure holds with each code line driven through 200 ohm with 50 ps edges, and with a sky130_fd_sc_hd__buf_2 on each code line it exceeds 15 ns at ss_1v62_m20. The calibration runs on a 32 MHz reference.

Hold EN low while VDD ramps, and raise it only after VDD has settled. If EN and a pair enable are high during a fast supply ramp, the oscillator does not start until the tail's gate filter has discharged through its resistor, which takes far longer than the settling time.

The varactor is an nfet_01v8 with its source and drain on VTUNE and its body on VSS, AC-coupled to the tank through a MIM capacitor, with its gate biased from a replica at VDD/2. With its body on VSS it works in inversion and depletion, which is as near to accumulation as an nfet_01v8 allows in this kit, so its capacitance falls as VTUNE rises.

Figures
-------

Each figure names its source and the run that made it. "Extracted" means the drawn core from its merged C-only extraction with the schematic netlists of the blocks around it, "schematic" means schematics alone, and "model" means the real-number model with the FSM RTL in Icarus. Every figure in the table below comes from a run of ``.ci/run`` on a clean clone of commit 046b9be, which ended with SIGNOFF PASS on ``signoff/lowtrio.toml`` and on ``signoff/lowtrio_core.toml``. The benches that hold PRESC_EN low simulate the macro top without the idle prescaler stages behind its CML divider (``bench/vco.spice``). The model figures come from the model bench of that run, and the logic figures from its fsm and flow benches. The routed FSM has 997 cells, within its budget of 1,000.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
     - Bench and run
   * - Lowest frequency of the low band
     -
     - 3.233 GHz
     - 3.377 GHz (ff)
     - at most 3.40
     - extracted
     - bands, CI run
   * - Highest frequency of the high band
     - 5.137 GHz (ss)
     - 5.267 GHz
     -
     - at least 4.99
     - extracted
     - bands, CI run
   * - Overlap, low and middle
     - 2.80% (ff)
     - 4.66%
     -
     - at least 2
     - extracted
     - bands, CI run
   * - Overlap, middle and high
     - 2.63% (ff)
     - 4.33%
     -
     - at least 2
     - extracted
     - bands, CI run
   * - Varactor range over the code step
     - 1.74 (ss)
     - 1.99
     -
     - at least 1
     - extracted
     - bands, CI run
   * - Output swing, worst mode and code
     - 1.110 Vpp (ff)
     - 1.284 Vpp
     -
     - at least 0.6
     - extracted
     - bands, CI run
   * - Phase noise at 1 MHz, worst band centre (estimate)
     -
     - -111.36 dBc/Hz
     - -108.99 dBc/Hz (ss)
     - at most -102
     - extracted
     - noise, CI run
   * - Supply current, prescaler off, worst mode
     -
     - 7.78 mA
     -
     - at most 8 (tt only)
     - extracted
     - supply, CI run
   * - OUTP-OUTN swing to 90% after enable or a mode change, also after the no-pair state, every line through sky130_fd_sc_hd__buf_1
     -
     - 9.5 ns
     - 15.5 ns (ss)
     - at most 50
     - extracted
     - settle, CI run
   * - Tail gate 50 ns after enable, against its settled value
     -
     - 0.229 mV
     - 0.830 mV (ss)
     - at most 3 (own row)
     - extracted
     - settle, CI run
   * - Code settling to 0.1%, each code line driven through 200 ohm with 50 ps edges
     - 4.14 ns (ff)
     - 5.71 ns
     - 8.42 ns (ss)
     - at most 15
     - extracted
     - codes, CI run
   * - Calibration residual before fine tuning
     -
     - 0.681%
     - 0.738% (ff)
     - at most 1
     - model
     - model, CI run
   * - Model against transistors, worst check point
     -
     - 0.539%
     - 0.636% (ff)
     - at most 1
     - model against extracted
     - model, CI run
   * - Wrong modes of the band-centre searches
     -
     - 0
     - 0
     - 0
     - model
     - model, CI run
   * - Wrong modes on transistors
     -
     - 0
     - 0 (ss, ff)
     - 0 (tt only)
     - extracted
     - search, CI run at tt, ``make searches`` on 908bc13 at ss and ff
   * - Searches in which the model chose another mode than the transistors
     -
     - 0
     - 0 (ss, ff)
     - 0 (tt only)
     - model against extracted
     - search, CI run at tt, ``make searches`` on 908bc13 at ss and ff
   * - FSM testbench failures
     -
     - 0 of 7,397 checks
     -
     - 0
     - RTL with the model
     - fsm, CI run
   * - Outputs unknown after reset
     -
     - 0
     -
     - 0
     - RTL
     - fsm, CI run
   * - FSM setup slack, slow and fast, 5% derate
     - 2.13 ns
     -
     -
     - at least 0
     - routed
     - flow, CI run
   * - FSM hold slack, slow and fast, 5% derate
     - 0.104 ns
     -
     -
     - at least 0
     - routed
     - flow, CI run
   * - Router violations
     -
     - 0
     -
     - 0
     - routed
     - flow, CI run
   * - Core area
     -
     - 67,392 um2
     -
     - reported
     - layout
     - lowtrio_core.toml, CI run

Bands
-----

.. image:: bands.png

The plot shows the frequency against CODE at VTUNE = 0.2 V, VDD/2 and VDD - 0.2 V for each mode at the three corners (extracted, drawn by ``doc/plots/bands.tcl`` from the bands logs of the CI run of 046b9be).

Tuning gain, read at code 8 from VDD/2 - 0.3 V to VDD/2 + 0.3 V (extracted, bands bench of the CI run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Low band, MHz/V
     - Middle band, MHz/V
     - High band, MHz/V
   * - tt
     - 98
     - 129
     - 154
   * - ss_1v62_m20
     - 92
     - 122
     - 149
   * - ff_1v98_85
     - 105
     - 136
     - 162

Frequency pushing and supply current
------------------------------------

At tt, code 8 and VTUNE = VDD/2, the supply bench was run at 1.62, 1.8 and 1.98 V (``make pushing`` on a clean clone of commit 046b9be, extracted). VTUNE follows VDD/2 in these runs, as the calibration leaves it.

.. list-table::
   :header-rows: 1

   * - Band
     - f at 1.62 / 1.8 / 1.98 V, GHz
     - Pushing, MHz/V
     - Supply current at 1.8 V, mA
   * - low (even)
     - 3.5006 / 3.4978 / 3.4947
     - -16
     - 7.78
   * - middle (expansion)
     - 4.0403 / 4.0374 / 4.0342
     - -17
     - 7.76
   * - high (odd)
     - 4.7096 / 4.7066 / 4.7033
     - -18
     - 7.75

Phase noise
-----------

The phase noise at 1 MHz from the carrier is an estimate, because ngspice has no periodic noise analysis (``doc/phase_noise.rst``). The impulse sensitivity is taken by charge injection at eight phases at a tank node and at the centre tap M, the offset terms by pushing a DC current into M and a small current into each varactor, switch and buffer gate, and the densities of every device in the macro come from .noise at the operating point with EN high; the pair devices' white noise is weighted by their conduction over the cycle. Each share below is one source group's, in dBc/Hz, at code 8 and VTUNE = VDD/2, from the noise bench of the clean-clone CI run named above (extracted). "Varactor gates" is the frequency modulation by the four gate networks, which the varactor group also holds.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - GHz
     - Total
     - Tank
     - Core (pairs)
     - Tail
     - Varactor
     - Varactor gates
     - Switches
     - Buffer
   * - tt, low (even)
     - 3.501
     - -111.7
     - -123.6
     - -112.2
     - -130.9
     - -129.2
     - -132.0
     - -130.1
     - -134.9
   * - tt, middle (expansion)
     - 4.042
     - -111.6
     - -120.9
     - -112.5
     - -129.1
     - -127.1
     - -129.2
     - -130.2
     - -133.7
   * - tt, high (odd)
     - 4.713
     - -111.4
     - -120.0
     - -112.5
     - -126.8
     - -125.7
     - -127.3
     - -130.8
     - -132.0
   * - ss_1v62_m20, low (even)
     - 3.385
     - -110.8
     - -121.9
     - -111.5
     - -132.0
     - -129.2
     - -133.1
     - -126.1
     - -131.0
   * - ss_1v62_m20, middle (expansion)
     - 3.899
     - -109.0
     - -117.6
     - -110.2
     - -130.8
     - -126.0
     - -130.1
     - -120.2
     - -129.8
   * - ss_1v62_m20, high (odd)
     - 4.546
     - -112.2
     - -120.2
     - -113.5
     - -128.4
     - -126.4
     - -128.1
     - -126.9
     - -131.8
   * - ff_1v98_85, low (even)
     - 3.632
     - -110.8
     - -122.5
     - -111.4
     - -130.4
     - -127.8
     - -130.8
     - -130.8
     - -134.7
   * - ff_1v98_85, middle (expansion)
     - 4.201
     - -109.7
     - -119.5
     - -110.4
     - -128.0
     - -125.6
     - -128.1
     - -130.8
     - -132.0
   * - ff_1v98_85, high (odd)
     - 4.897
     - -109.3
     - -118.5
     - -110.2
     - -125.9
     - -124.4
     - -126.4
     - -131.5
     - -130.3

The pairs' white noise near the carrier sets the total at every band centre, 6.6 to 11.3 dB above the tank's share. The convergence of the estimate against the injected charge, the pushes and the time step is recorded in ``doc/phase_noise.rst``.

Calibration
-----------

.. image:: calibration.png

The residual error after the full search at WINDOW = 10, before fine tuning, over a 5 MHz grid from 3.40 to 4.99 GHz and the channels of ``tests/cases/channels.txt`` (model with the FSM RTL, model bench of the CI run at each corner, drawn by ``doc/plots/calibration.tcl``). No channel ends with FAIL.

The FSM measures the middle band at code 8, then the neighbour band on the target's side, and keeps the nearer. It then sets CODE by successive approximation from the MSB, keeping a bit while the count is above TARGET, measures the neighbouring code and keeps the nearer. DONE rises and PRESC_EN falls. FAIL rises with DONE when the kept count is zero, or when the final code and its neighbour lie on one side of TARGET and the kept count is more than two of their code steps from it. Each count starts two reference cycles (62.5 ns) after the code or mode change before it, longer than the code settling time.

.. list-table::
   :header-rows: 1

   * - FSM port
     - Direction
     - Function
   * - clk_ref, rst_n
     - in
     - 32 MHz reference, asynchronous active-low reset
   * - presc
     - in
     - PRESC from the macro
   * - window[3:0]
     - in
     - count over 2^WINDOW reference cycles, at most 10
   * - target[15:0]
     - in
     - round(2^WINDOW x f_target / (16 x f_ref)), edges of PRESC. A target of 16,384 or more lies beyond the counters and ends with FAIL.
   * - en_outer, en_inner, sw_even, sw_exp, sw_odd, code[3:0], presc_en
     - out
     - to the macro
   * - mode[1:0], mode_done, done, fail
     - out
     - 1 low, 2 middle, 3 high; status

Model
-----

``model/lowtrio_model.sv`` has the ports of ``lowtrio`` with VDD, VSS, IREF and VTUNE as reals. For each band f = 1 / (2 pi sqrt(L (C0 + sum of b_k C_k + Cvar(VTUNE)))), with Cvar a quadratic about VDD/2. It reads its parameters from ``lowtrio_params.svh`` on the include path. ``model/params/CORNER/`` holds the parameters that the model bench fitted at each corner in the clean-clone CI run of 908bc13, which differ from those of the run named above in the seventh significant digit, and each file's header names its run. ``make model-params`` copies them from the last signoff run, and its FROM variable names that run in the headers. After a code or VTUNE change the frequency moves exponentially, with the time constant that settles the code 15 to 0 step in the measured time. Smaller steps therefore settle sooner in the model than on transistors. PRESC toggles every 16 carrier periods once the start-up time has passed. The start-up time of each band is fitted from OUTP-OUTN after the mode lines select the band with EN already high, as the FSM does when it leaves reset, and the model applies it whenever a band is selected with EN high, so also after a change of band and after enable. The CARRIER parameter draws OUTP and OUTN as a square wave of the fitted swing, and can be cleared to speed up long calibration runs. The model does not model pushing or phase noise.

Layout
------

.. image:: lowtrio_core.png

The drawn core is 67,392 um2 (``make plot`` from ``make layout``).
