Crossings and mismatch
======================

The sign-off corners of Lowtrio pair slow transistors with high resistance and capacitance at low supply and cold, and fast transistors with low resistance and capacitance at high supply and hot. The supply and temperature ranges allow other pairings, which can move the band edges, the overlaps and the dividers in other directions. These crossings, and a mismatch spread of the bands at tt, are run outside CI with two make targets. This page gives the commands, the corners and the figures of the last run of each.

Running the crossings
---------------------

You start the crossings from the repository root with::

    make crossings

The target builds the netlists and the drawn core if they are out of date, then runs each of the benches bands, buffer, prescaler, settle and whole at each crossing corner with ``signoff sim crossings/lowtrio_crossings.toml``. That configuration includes ``signoff/lowtrio.toml``, so its rows and limits are the locked ones, and adds the four corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - ff_1v62_85
     - ff
     - 1.62
     - 85
     - low
   * - ss_1v62_85
     - ss
     - 1.62
     - 85
     - high
   * - ss_1v62_m20_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_1v98_85_rc_high
     - ff
     - 1.98
     - 85
     - high

The bands bench starts three ngspice runs of its own, so it is run alone at each corner in turn. The other benches are single runs and go three at a time. Every ``signoff sim`` is given ``-j 1``, because signoff counts a bands run as one core, and ``--samples 0``, because the mismatch rows belong to tt and would add eight whole-circuit runs at every corner. Each run writes its log to ``build/crossings/CORNER/BENCH.log``, which ends with its row verdicts and its wall time, and its simulations to ``build/crossings/CORNER/BENCH/``. The target prints each row as its run ends and exits non-zero when any row misses or any bench gives no value.

Netlists
--------

The bands, settle and whole benches simulate the drawn core from its merged C-only extraction (``build/layout/lowtrio_core.spice``), with the schematic netlists of the tail mirror, buffer, dummy load and prescaler around it. The buffer and prescaler benches drive the schematic buffer and prescaler from a source behind 200 ohm and contain no core. Signoff's row lines read "on the schematic" in every run, because every block other than the core is still a schematic.

The crossings ran with the extraction that ``make layout`` built before the Magic scripts were last changed. That netlist and the one that ``make layout`` builds now were compared after sorting, and they hold the same 144 devices and the same 413 capacitances, with only the instance names changed.

Crossing results
----------------

Every figure in the four tables below comes from one run of ``make crossings``. The Run column names the bench and corner that printed it, and the Netlist column says which netlists that bench simulates.

ff_1v62_85
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
     - Run
     - Netlist
   * - band_low_edge
     - bands.f_min_ghz
     - 3.361 GHz
     - at most 3.40
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - band_high_edge
     - bands.f_max_ghz
     - 5.3917 GHz
     - at least 4.99
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - overlap_low_mid
     - bands.overlap_low_mid_pct
     - 2.2002 %
     - at least 2
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - overlap_mid_high
     - bands.overlap_mid_high_pct
     - 2.186 %
     - at least 2
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - fine_covers_step
     - bands.fine_over_step
     - 2.2116
     - at least 1
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - swing
     - bands.swing_min_vpp
     - 0.9354 V
     - at least 0.6
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - reach_top_channel
     - bands.odd_code0_mid_ghz
     - 5.3095 GHz
     - at least 4.94
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - reach_bottom_channel
     - bands.even_code15_mid_ghz
     - 3.3955 GHz
     - at most 3.434
     - met
     - bands at ff_1v62_85
     - extracted core, schematic blocks
   * - settling
     - settle.t90_max_ns
     - 12.5 ns
     - at most 50
     - met
     - settle at ff_1v62_85
     - extracted core, schematic blocks
   * - whole_modes
     - whole.modes_dividing
     - 3
     - at least 3
     - met
     - whole at ff_1v62_85
     - extracted core, schematic blocks
   * - buffer_top_swing
     - buffer.swing_5g4_vpp
     - 0.6839 V
     - at least 0.6
     - met
     - buffer at ff_1v62_85
     - schematic buffer and prescaler, no core
   * - prescaler_top_ratio
     - prescaler.ratio_5g6
     - 32.0001
     - 31.84 to 32.16
     - met
     - prescaler at ff_1v62_85
     - schematic buffer and prescaler, no core

ss_1v62_85
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
     - Run
     - Netlist
   * - band_low_edge
     - bands.f_min_ghz
     - 3.080 GHz
     - at most 3.40
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - band_high_edge
     - bands.f_max_ghz
     - 5.0883 GHz
     - at least 4.99
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - overlap_low_mid
     - bands.overlap_low_mid_pct
     - 6.2693 %
     - at least 2
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - overlap_mid_high
     - bands.overlap_mid_high_pct
     - 5.8625 %
     - at least 2
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - fine_covers_step
     - bands.fine_over_step
     - 1.7153
     - at least 1
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - swing
     - bands.swing_min_vpp
     - 1.0398 V
     - at least 0.6
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - reach_top_channel
     - bands.odd_code0_mid_ghz
     - 5.0183 GHz
     - at least 4.94
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - reach_bottom_channel
     - bands.even_code15_mid_ghz
     - 3.1098 GHz
     - at most 3.434
     - met
     - bands at ss_1v62_85
     - extracted core, schematic blocks
   * - settling
     - settle.t90_max_ns
     - 16.0 ns
     - at most 50
     - met
     - settle at ss_1v62_85
     - extracted core, schematic blocks
   * - whole_modes
     - whole.modes_dividing
     - 3
     - at least 3
     - met
     - whole at ss_1v62_85
     - extracted core, schematic blocks
   * - buffer_top_swing
     - buffer.swing_5g4_vpp
     - 0.7699 V
     - at least 0.6
     - met
     - buffer at ss_1v62_85
     - schematic buffer and prescaler, no core
   * - prescaler_top_ratio
     - prescaler.ratio_5g6
     - 32.0000
     - 31.84 to 32.16
     - met
     - prescaler at ss_1v62_85
     - schematic buffer and prescaler, no core

ss_1v62_m20_rc_low
~~~~~~~~~~~~~~~~~~

Four rows missed at this corner in the run below. The two prescaler rows were mended afterwards, as the next section says.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
     - Run
     - Netlist
   * - band_low_edge
     - bands.f_min_ghz
     - 3.3317 GHz
     - at most 3.40
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - band_high_edge
     - bands.f_max_ghz
     - 5.2897 GHz
     - at least 4.99
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - overlap_low_mid
     - bands.overlap_low_mid_pct
     - 1.3826 %
     - at least 2
     - **missed**
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - overlap_mid_high
     - bands.overlap_mid_high_pct
     - 1.3069 %
     - at least 2
     - **missed**
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - fine_covers_step
     - bands.fine_over_step
     - 2.2403
     - at least 1
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - swing
     - bands.swing_min_vpp
     - 1.0286 V
     - at least 0.6
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - reach_top_channel
     - bands.odd_code0_mid_ghz
     - 5.2138 GHz
     - at least 4.94
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - reach_bottom_channel
     - bands.even_code15_mid_ghz
     - 3.3676 GHz
     - at most 3.434
     - met
     - bands at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - settling
     - settle.t90_max_ns
     - 10.5 ns
     - at most 50
     - met
     - settle at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - whole_modes
     - whole.modes_dividing
     - 0
     - at least 3
     - **missed**
     - whole at ss_1v62_m20_rc_low
     - extracted core, schematic blocks
   * - buffer_top_swing
     - buffer.swing_5g4_vpp
     - 0.7327 V
     - at least 0.6
     - met
     - buffer at ss_1v62_m20_rc_low
     - schematic buffer and prescaler, no core
   * - prescaler_top_ratio
     - prescaler.ratio_5g6
     - no value
     - 31.84 to 32.16
     - **missed**
     - prescaler at ss_1v62_m20_rc_low
     - schematic buffer and prescaler, no core

ff_1v98_85_rc_high
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
     - Result
     - Run
     - Netlist
   * - band_low_edge
     - bands.f_min_ghz
     - 3.092 GHz
     - at most 3.40
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - band_high_edge
     - bands.f_max_ghz
     - 5.200 GHz
     - at least 4.99
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - overlap_low_mid
     - bands.overlap_low_mid_pct
     - 7.4555 %
     - at least 2
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - overlap_mid_high
     - bands.overlap_mid_high_pct
     - 7.3054 %
     - at least 2
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - fine_covers_step
     - bands.fine_over_step
     - 1.7328
     - at least 1
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - swing
     - bands.swing_min_vpp
     - 1.0917 V
     - at least 0.6
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - reach_top_channel
     - bands.odd_code0_mid_ghz
     - 5.1169 GHz
     - at least 4.94
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - reach_bottom_channel
     - bands.even_code15_mid_ghz
     - 3.1218 GHz
     - at most 3.434
     - met
     - bands at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - settling
     - settle.t90_max_ns
     - 16.5 ns
     - at most 50
     - met
     - settle at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - whole_modes
     - whole.modes_dividing
     - 3
     - at least 3
     - met
     - whole at ff_1v98_85_rc_high
     - extracted core, schematic blocks
   * - buffer_top_swing
     - buffer.swing_5g4_vpp
     - 0.8310 V
     - at least 0.6
     - met
     - buffer at ff_1v98_85_rc_high
     - schematic buffer and prescaler, no core
   * - prescaler_top_ratio
     - prescaler.ratio_5g6
     - 32.0001
     - 31.84 to 32.16
     - met
     - prescaler at ff_1v98_85_rc_high
     - schematic buffer and prescaler, no core

Bands at the crossings
~~~~~~~~~~~~~~~~~~~~~~

The same bands runs give these ranges over every code and VTUNE from 0.2 V to VDD - 0.2 V (extracted core, schematic blocks).

.. list-table::
   :header-rows: 1

   * - Corner
     - Low (even), GHz
     - Middle (expansion), GHz
     - High (odd), GHz
   * - ff_1v62_85
     - 3.361 to 3.961
     - 3.876 to 4.621
     - 4.522 to 5.392
   * - ss_1v62_85
     - 3.080 to 3.754
     - 3.532 to 4.362
     - 4.120 to 5.088
   * - ss_1v62_m20_rc_low
     - 3.332 to 3.891
     - 3.838 to 4.534
     - 4.476 to 5.290
   * - ff_1v98_85_rc_high
     - 3.092 to 3.820
     - 3.555 to 4.454
     - 4.150 to 5.200

Misses at ss_1v62_m20_rc_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both overlaps fall below their limit at this corner. The low band reaches 3.891 GHz against a middle band that starts at 3.838 GHz (1.38 %), and the middle band reaches 4.534 GHz against a high band that starts at 4.476 GHz (1.31 %). The band edges and the reach rows are met at this corner.

The prescaler does not divide at this corner. In the prescaler bench at 5.6 GHz PRESC never crosses VDD/2, so ``presc_a_5g6`` and ``ratio_5g6`` have no value and signoff reports the row as not measured. The same bench divides the 3.2 GHz input by 32.0002. In the whole-circuit bench the output oscillates in every mode (3.8128, 4.4450 and 5.1898 GHz at the top code), but PRESC has no rising edge in any mode, so ``modes_dividing`` is 0.

A rerun of the same prescaler deck in ngspice, with signoff's start-up file and the divider and converter nodes saved, shows where the chain stops (files in ``build/crossings/diagnosis``). The CML divider divides the 5.6 GHz input with 0.82 Vpp between QP and QN, at a common mode of 1.39 V. The output of cml_to_cmos moves by only 35 mV, so no TSPC stage is clocked. Run without signoff's start-up file (which sets ``ngbehavior=hsa`` among other options), the same deck settles to another operating point and divides by 32.0002. The figure recorded is the one with signoff's settings.

The converter was then mended (its PMOS loads widened, see the design failures), and the prescaler bench was run again at the three sign-off corners and the four crossings with ``signoff sim crossings/lowtrio_crossings.toml prescaler``. It divides by 32 at every one of them, as the table below shows (schematic buffer and prescaler, no core). The whole-circuit bench was not run again at this crossing after the mend, so its miss above is the figure before it. The two overlap misses are not mended. They stand in ``signoff/pending``, and the bands still join there.

A first mend of the two overlaps was tried on a copy of commit 3158eb6 in which only ``spice/coil.spice`` was changed, and it is described below. It is not in the design.

Mend tried: bands moved closer in the coil
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both overlaps miss by about 0.7 points at this corner, where the low MIM corner shrinks the bank and the 1.62 V supply shrinks the VTUNE span. At the sign-off corners the band edges keep 1.4% (low edge at ff_1v98_85) and 2.3% (high edge at ss_1v62_m20) of margin, in the README's CI run of commit 4146454 (extracted core). The attempt moves the three modes 0.8% closer to each other in frequency and leaves the core as it is: the low band up by 0.5%, the middle band down by 0.3% and the high band down by 1.1%. The coil becomes Lp = 2.0695 nH (from 2.066), Mps = 0.5263 nH (from 0.556) and Lc = 0.2141 nH (from 0.2244), with Mpc unchanged. An AC run of the coil alone gives half-circuit inductances of 2.596, 2.073 and 1.543 nH in even, expansion and odd mode, against 2.622, 2.061 and 1.510 nH now. Scaling this corner's bands from the crossing run above by the square roots of those ratios predicted overlaps of 2.20% and 2.10%.

The copy was built with ``make netlists layout``, and the bands bench was run on it at three corners, each with ``signoff sim crossings/lowtrio_crossings.toml bands --corner CORNER --samples 0 -j 1`` (extracted core, schematic blocks). Every bands row was met at the three corners:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v62_m20_rc_low
     - ss_1v62_m20
     - ff_1v98_85
     - Limit
   * - band_low_edge
     - 3.3489 GHz
     - 3.0997 GHz
     - 3.3678 GHz
     - at most 3.40
   * - band_high_edge
     - 5.2318 GHz
     - 5.0507 GHz
     - 5.3302 GHz
     - at least 4.99
   * - overlap_low_mid
     - 2.223 %
     - 7.194 %
     - 3.330 %
     - at least 2
   * - overlap_mid_high
     - 2.083 %
     - 6.918 %
     - 3.201 %
     - at least 2
   * - fine_covers_step
     - 2.2525
     - 1.6347
     - 2.1605
     - at least 1
   * - swing
     - 1.0373 V
     - 1.2356 V
     - 0.9961 V
     - at least 0.6
   * - reach_top_channel
     - 5.157 GHz
     - 4.9817 GHz
     - 5.2414 GHz
     - at least 4.94
   * - reach_bottom_channel
     - 3.3851 GHz
     - 3.1315 GHz
     - 3.4018 GHz
     - at most 3.434

The cost, in these runs of the copy, is margin at the band edges and on the top channel's reach: the low edge keeps 0.95% at ff_1v98_85, the high edge 1.2% at ss_1v62_m20, and odd mode at code 0 reaches 4.9817 GHz there against 4.94. The bands bench was not run on the copy at tt or at the other three crossings, where ff_1v62_85 had the lowest low edge (3.361 GHz in the crossing run above), which the same scaling puts at about 3.378 GHz. No other bench (codes, settle, noise, supply, search, whole, model) was run on it, and the model fit's coil inductances (``model/fit.tcl``) were not changed. The change is therefore not taken in: it moves every band figure of the README, the datasheet and this page, and taking it in means running ``.ci/run``, ``make crossings`` and ``make mismatch`` on it and redrawing the datasheet from those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - ratio_5g6
     - ratio_3g2
     - Prescaler current at 5.6 GHz (mA)
   * - tt
     - 32.0001
     - 32.0001
     - 1.932
   * - ss_1v62_m20
     - 32.0001
     - 32.0002
     - 1.595
   * - ff_1v98_85
     - 32.0001
     - 32.0002
     - 2.246
   * - ff_1v62_85
     - 32.0001
     - 32.0002
     - 1.784
   * - ss_1v62_85
     - 32.0001
     - 32.0002
     - 1.561
   * - ss_1v62_m20_rc_low
     - 32.0002
     - 32.0002
     - 1.647
   * - ff_1v98_85_rc_high
     - 32.0001
     - 32.0001
     - 2.198

Running the mismatch spread
---------------------------

You start the mismatch spread with::

    make mismatch

The target runs ``signoff sim signoff/lowtrio.toml bands --corner tt --samples 8 -j 1`` into ``build/mismatch/bands/`` and logs it to ``build/mismatch/bands.log``. Signoff draws eight samples with fixed seeds (1 to 8) from the kit's mismatch models and also makes one plain run at tt. The nine runs go one after another, each with the three ngspice runs of the bands bench. The netlists are those of the bands bench above (extracted core, schematic blocks).

Mismatch results
----------------

Every figure below comes from one run of ``make mismatch``, bench bands at tt. The spread is taken over the eight samples, and the margin is the distance from the worst sample to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Plain tt
     - Least
     - Greatest
     - Mean
     - Limit
     - Margin
     - Result
   * - band_low_edge
     - bands.f_min_ghz
     - 3.2090 GHz
     - 3.2075 GHz
     - 3.2101 GHz
     - 3.2091 GHz
     - at most 3.40
     - 0.190 GHz
     - met
   * - band_high_edge
     - bands.f_max_ghz
     - 5.2382 GHz
     - 5.2360 GHz
     - 5.2394 GHz
     - 5.2381 GHz
     - at least 4.99
     - 0.246 GHz
     - met
   * - overlap_low_mid
     - bands.overlap_low_mid_pct
     - 4.2823 %
     - 4.2287 %
     - 4.3163 %
     - 4.2749 %
     - at least 2
     - 2.229 points
     - met
   * - overlap_mid_high
     - bands.overlap_mid_high_pct
     - 4.1446 %
     - 4.1191 %
     - 4.1932 %
     - 4.1500 %
     - at least 2
     - 2.119 points
     - met
   * - fine_covers_step
     - bands.fine_over_step
     - 2.0212
     - 2.0126
     - 2.0343
     - 2.0242
     - at least 1
     - 1.013
     - met
   * - swing
     - bands.swing_min_vpp
     - 1.1867 V
     - 1.1505 V
     - 1.2537 V
     - 1.1862 V
     - at least 0.6
     - 0.551 V
     - met
   * - reach_top_channel
     - bands.odd_code0_mid_ghz
     - 5.1586 GHz
     - 5.1565 GHz
     - 5.1603 GHz
     - 5.1587 GHz
     - at least 4.94
     - 0.217 GHz
     - met
   * - reach_bottom_channel
     - bands.even_code15_mid_ghz
     - 3.2418 GHz
     - 3.2401 GHz
     - 3.2430 GHz
     - 3.2418 GHz
     - at most 3.434
     - 0.191 GHz
     - met

Mismatch moves the band edges by at most 4 MHz and the overlaps by less than 0.1 percentage points, far less than the crossings do. Note that ``signoff sim`` judges the rows on the plain tt run only, because no bands row has samples of its own. The spread above is read from the sample logs in ``build/mismatch/bands/spec/bands/tt_sample_N/command.log``.

Wall times
----------

Both targets ran on the 8-core machine while other simulations shared it. Each time is the wall time of one ``signoff sim``, as written at the end of its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_1v62_85 (s)
     - ss_1v62_85 (s)
     - ss_1v62_m20_rc_low (s)
     - ff_1v98_85_rc_high (s)
   * - bands
     - 355
     - 349
     - 357
     - 336
   * - buffer
     - 13
     - 15
     - 12
     - 14
   * - prescaler
     - 121
     - 118
     - 120
     - 114
   * - settle
     - 276
     - 277
     - 264
     - 270
   * - whole
     - 201
     - 205
     - 193
     - 208

The whole of ``make crossings`` took 2286 s (38 minutes). The sim of ``make mismatch`` took 3532 s (59 minutes), which is 370 to 430 s for each of its nine bands runs, and the target took 13 s more to rebuild the drawn core first.

What was not run
----------------

The noise, supply, search and codes benches were not run at the crossings, and no crossing corner was run with mismatch. The whole_modes_mismatch row was left out of the crossings by ``--samples 0`` and was not run by either target.
