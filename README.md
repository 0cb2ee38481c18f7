# Lowtrio

Lowtrio is a tri-band LC VCO hard macro for SKY130 (sky130A, 1.62 to 1.98 V, -20 to 85 C). It covers 3.40 to 4.99 GHz without a gap for the divider chain of a wearable radio. One coupled coil gives three bands through its even, expansion and odd modes, so no switch sits in series with the coil. Each band is tuned by a 4-bit MIM bank and a varactor. A CML buffer drives the radio's divider, and a divide-by-32 prescaler lets a SystemVerilog calibration FSM pick the band at start-up.

```
 IREF ─► tail_mirror ─(4.6 mA)─► M ── coil ── A1 A2 B1 B2
            ▲ EN and (EN_OUTER or EN_INNER)   │  │  │  │
 lowtrio_core:  negm_pair x4   mode_switch x6   cap_bank x4   varactor x4
 EN_OUTER, EN_INNER ─► enable_driver ─► pair bias   SW_EVEN/EXP/ODD   CODE[3:0]   VTUNE
                                              │
 A1, M ─(AC)─► cml_buffer ──► OUTP/OUTN ──► radio divider
                               └──► prescaler: cml_div2 ► cml_to_cmos ► tspc_div2 x4 ──► PRESC (f/32)
 CLK_REF, TARGET, WINDOW ──► cal_fsm ◄── PRESC, drives the mode lines, CODE and PRESC_EN
```

## Modes

| Band | Mode | Switches on | Pairs on | Half-circuit L |
|---|---|---|---|---|
| low | even | SW_EVEN (A1-B2, A2-B1) | outer, EN_OUTER | 2.62 nH |
| middle | expansion | SW_EXP (A1-A2, B1-B2) | inner, EN_INNER | 2.06 nH |
| high | odd | SW_ODD (A1-B1, A2-B2) | outer, EN_OUTER | 1.51 nH |

CODE[3:0] switches 18 fF units of MIM in binary steps (a set bit lowers the frequency), and VTUNE moves an nfet varactor whose gate bias follows a replica, so that its midpoint stays at VDD/2 over corners. After a code change the frequency settles to 0.1% within the time that the row code_settling states (at most 15 ns) when each code line is driven through 200 ohm with 50 ps edges, so a calibration FSM must wait longer than that before it counts. With a sky130_fd_sc_hd__buf_2 on each code line, settling exceeds 15 ns at ss_1v62_m20. The tail runs only while EN and EN_OUTER or EN_INNER are high, so with EN high and no pair enabled the macro draws no tail current and the tank rests near VSS, as it does with EN low.

## Layout

The oscillator core (`lowtrio_core`: four negm pairs, six mode switches, four bank quarters and four varactors) is drawn in Magic by `layout/lowtrio_core.tcl` from the kit's own device generators. Each leaf cell has its own drawing script in `layout/`. The core has four-fold rotational symmetry about M, and each tank node owns one quadrant with its bank quarter and varactor. A pair and its mode switch sit between each two neighbouring nodes, and the two even-mode switches sit in the centre. Each pair is common-centroid, with its two devices split into halves stacked DP, DN, DN, DP. The bank quarters are one cell, with a dummy MIM unit at the end of the array. Each tank node leaves on two metal5 bars that meet at its corner of the centre square and are labelled at their outer ends, toward the coil, which is not drawn. The control and supply nets run on a metal3 ring, one loop a net, where they are labelled.

![Drawn core](doc/lowtrio_core.png)

The picture is drawn by `make plot` (`layout/plot.tcl`, which needs ImageMagick) from the GDS that `make layout` writes. The benches simulate the core from its C-only extraction, which `layout/extract.tcl` writes and `layout/merge.tcl` reduces to one device for each schematic device (152), by merging the fingers of each transistor. Transistors keep the name of their block (x1.xcore.xpair_a_0), so the noise estimate can still group them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 100 uA reference, drawn out of the pin |
| EN | in | tail and bias enable. Hold EN low while VDD ramps, and raise it only after VDD has settled. If EN and a pair enable are high during a fast supply ramp, the oscillator does not start until the tail's gate filter has discharged through its resistor, which takes far longer than the settling time. |
| EN_OUTER, EN_INNER | in | pair enables, buffered inside the macro, so the pins carry no bias current |
| SW_EVEN, SW_EXP, SW_ODD | in | mode switches |
| CODE3..CODE0 | in | capacitor bank code |
| VTUNE | in | fine tuning, 0.2 V to VDD - 0.2 V, calibrated at VDD/2 |
| PRESC_EN | in | prescaler enable, low after calibration |
| OUTP, OUTN | out | CML output to the radio's divider |
| PRESC | out | f/32, CMOS level |

Control inputs are CMOS levels from the calibration logic. Drive each of them from a sky130_fd_sc_hd buffer of drive strength 1 or more. The settle bench drives every line through sky130_fd_sc_hd__buf_1.

## Repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | hand-written levels above them: `coil.spice`, `lowtrio_core.spice`, `prescaler.spice`, `lowtrio.spice` |
| `layout/` | Magic Tcl drawing of the core and its leaf cells, the extraction and its finger merge, the layout picture |
| `rtl/` | `cal_fsm.sv`, the calibration FSM (mode search, code search, FAIL), and `edge_counter.sv`, its PRESC edge counter |
| `model/` | `lowtrio_model.sv`, the real-number model, `fit.tcl`, its fit, and `params/CORNER/lowtrio_params.svh`, parameters written by the `model` bench |
| `flow/` | the FSM through the stock OpenROAD flow on sky130hd (`cal_fsm.tcl`, `config.mk`, `cal_fsm.sdc` and the hooks `pad_ties.tcl` and `after_tree.tcl`) |
| `bench/` | ngspice benches and their Tcl measurements |
| `signoff/` | sign-off configurations (`lowtrio.toml` for the whole circuit, `lowtrio_core.toml` for the drawn core), the locked limits and the open items in `signoff/pending` |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `searches/` | the configuration of the transistor mode searches at ss_1v62_m20 and ff_1v98_85, run outside CI |
| `tests/` | tests of the measurements and the Icarus test of the mode search |
| `doc/` | design review, design failures, crossing and mismatch records, layout picture |

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice 45 with XSPICE and its Icarus `d_cosim` bridge, Icarus Verilog, Magic, Netgen and KLayout, Tcl with tcllib, and `signoff`, the project's sign-off tool.

    make            # netlists, the drawn core and its extraction, then the whole circuit at tt in each mode
    make test       # measurement tests and the mode-search test, ends with 'N passed, N failed'
    signoff run signoff/lowtrio_core.toml   # the drawn core: DRC, LVS, extraction and core_modes
    signoff run signoff/lowtrio.toml        # the whole circuit on the extracted core
    make crossings  # the shortest benches at the crossing corners, outside CI
    make mismatch   # bands over eight fixed-seed mismatch samples at tt, outside CI
    make searches   # the mode search on transistors and on the model at ss_1v62_m20 and ff_1v98_85, outside CI
    make pushing    # the supply bench at 1.62, 1.8 and 1.98 V, for the datasheet
    make noise-convergence  # the phase-noise estimate's convergence and drift record at tt, outside CI
    make model-params  # copy each corner's fitted model parameters from the last signoff run
    make datasheet  # redraw doc/bands.png and doc/calibration.png from a signoff run (RUN=folder)

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Results

The figures below come from a run of `.ci/run` on a clean clone of commit 046b9be (2026-12-26), with an empty HOME and a copy of the shared folder beside it, which ran `signoff run` on `signoff/lowtrio.toml` and `signoff/lowtrio_core.toml`. It ended with SIGNOFF PASS on both. The later commit changes only documents, plots and `signoff/pending`, all taken from this run. Every bench that holds the oscillator core simulates the drawn core from its merged C-only extraction, with the schematic netlists of the tail mirror, enable driver, buffer, dummy loads and prescaler around it (view "extracted" below). The benches that hold PRESC_EN low (bands, model, noise, codes and settle) simulate `lowtrio_vco` from `bench/vco.spice`, the macro top with its prescaler cut after the CML divider, because the idle stages behind the divider took most of each run (see `doc/design_failures.rst`). The buffer and prescaler benches hold no core and simulate schematics alone. signoff's own report marks every row "on the schematic", because the blocks around the core are still schematics. The rows above the model rows come from transistors. The corners are tt (1.8 V, 27 C), ss_1v62_m20 (ss, 1.62 V, -20 C, high R and C) and ff_1v98_85 (ff, 1.98 V, 85 C, low R and C). Each figure is the worst over the corners that its row names.

| Row | Figure | Worst value | At | Limit | View | Run |
|---|---|---|---|---|---|---|
| band_low_edge | bands.f_min_ghz | 3.377 GHz | ff_1v98_85 | at most 3.40 | extracted | CI run |
| band_high_edge | bands.f_max_ghz | 5.137 GHz | ss_1v62_m20 | at least 4.99 | extracted | CI run |
| overlap_low_mid | bands.overlap_low_mid_pct | 2.80% | ff_1v98_85 | at least 2 | extracted | CI run |
| overlap_mid_high | bands.overlap_mid_high_pct | 2.63% | ff_1v98_85 | at least 2 | extracted | CI run |
| fine_covers_step | bands.fine_over_step | 1.74 | ss_1v62_m20 | at least 1 | extracted | CI run |
| swing | bands.swing_min_vpp | 1.110 Vpp | ff_1v98_85 | at least 0.6 | extracted | CI run |
| reach_top_channel (own row) | bands.odd_code0_mid_ghz | 5.061 GHz | ss_1v62_m20 | at least 4.94 | extracted | CI run |
| reach_bottom_channel (own row) | bands.even_code15_mid_ghz | 3.411 GHz | ff_1v98_85 | at most 3.434 | extracted | CI run |
| code_settling (own row) | codes.settle_ns | 8.42 ns | ss_1v62_m20 | at most 15 | extracted | CI run |
| phase_noise (estimate) | noise.pn_worst_dbc | -108.99 dBc/Hz | ss_1v62_m20 | at most -102 | extracted | CI run |
| phase_noise_stretch (estimate) | noise.pn_worst_dbc | -108.99 dBc/Hz | ss_1v62_m20 | at most -108, stretch | extracted | CI run |
| supply_current | supply.idd_max_ma | 7.78 mA | tt | at most 8 | extracted | CI run |
| settling (OUTP-OUTN, every line through sky130_fd_sc_hd__buf_1) | settle.t90_max_ns | 15.5 ns | ss_1v62_m20 | at most 50 | extracted | CI run |
| tail_gate_at_enable (own row) | settle.tail_gate_error_mv | 0.830 mV | ss_1v62_m20 | at most 3 | extracted | CI run |
| search_tt | search.wrong_modes | 0 | tt | at most 0 | extracted | CI run |
| search_model_match (own row) | search.model_disagreements | 0 | tt | at most 0 | model against extracted | CI run |
| whole_modes | whole.modes_dividing | 3 | every corner | at least 3 | extracted | CI run |
| whole_modes_mismatch | whole.modes_dividing | 3 in each of 8 samples | tt | at least 3 | extracted | CI run |
| buffer_top_swing (own row) | buffer.swing_5g4_vpp | 0.689 Vpp | ff_1v98_85 | at least 0.6 | schematic | CI run |
| prescaler_top_ratio (own row) | prescaler.ratio_5g6 | 32.000 | every corner | 31.84 to 32.16 | schematic | CI run |
| core_modes (lowtrio_core.toml) | core.modes_oscillating | 3 | every corner | at least 3 | extracted | CI run |
| core_area (stretch) | lowtrio_core.area_um2 | 67,392 um2 | | reported | extracted | CI run |
| calibration | model.cal_error_pct | 0.738% | ff_1v98_85 | at most 1 | model with the FSM RTL | CI run |
| model_agreement | model.freq_error_pct | 0.636% | ff_1v98_85 | at most 1 | model against extracted | CI run |
| search_model | model.search_wrong_modes | 0 | every corner | at most 0 | model with the FSM RTL | CI run |
| fsm_bench | fsm.failures | 0 of 7,397 checks | | at most 0 | RTL with the model | CI run |
| fsm_reset | fsm.unknown_outputs | 0 | | at most 0 | RTL | CI run |
| fsm_setup_slack | flow.setup_slack_ns | 2.13 ns | slow | at least 0 | routed | CI run |
| fsm_hold_slack | flow.hold_slack_ns | 0.104 ns | fast | at least 0 | routed | CI run |
| fsm_routed | flow.route_violations | 0 | | at most 0 | routed | CI run |

The bands in the same run, read over every code and VTUNE from 0.2 V to VDD - 0.2 V (extracted):

| Corner | Low (even), GHz | Middle (expansion), GHz | High (odd), GHz |
|---|---|---|---|
| tt | 3.233 to 3.887 | 3.714 to 4.518 | 4.330 to 5.267 |
| ss_1v62_m20 | 3.105 to 3.795 | 3.557 to 4.404 | 4.146 to 5.137 |
| ff_1v98_85 | 3.377 to 3.997 | 3.888 to 4.652 | 4.533 to 5.418 |

At code 8 in odd mode at tt, VTUNE at VDD/2 - 0.3 V, VDD/2 and VDD/2 + 0.3 V gives 4.662, 4.706 and 4.754 GHz, so the varactor tunes both ways from the calibration point. Every frequency is read at a maximum time step of 5 ps. A run at 2.5 ps on an earlier circuit at ff_1v98_85 read f_max 0.122% higher, f_min 0.045% higher and the code-8 frequencies 0.05 to 0.105% higher, and moved each overlap by less than 0.005 points (see the design review, T2); that run was not repeated on this circuit.

The drawn core is 67,392 um2 (signoff's figure `lowtrio_core.area_um2`). It passes DRC in KLayout and in Magic and matches its schematic in LVS, and its merged extraction holds 152 devices and 428 capacitances. signoff puts 3,092 fF of wiring on the whole core (`lowtrio_core.wiring_fF`), and the core bench finds 153.9 to 160.6 fF on the four tank nodes. That is well above the 70 fF a node that the plan allowed, because the 175 fF fixed capacitor of each bank quarter was removed and the drawn wiring now takes its place (see the design review, T3). The two calibration-reach rows above, which set that budget, are met. The planted missing via is caught by LVS.

The phase noise is an estimate, which `doc/phase_noise.rst` describes with its convergence record. In the CI run the worst band centre is expansion mode at ss_1v62_m20 (-108.99 dBc/Hz), with odd mode at ff_1v98_85 at -109.29 and the worst at tt -111.36 (odd). The negm pairs' white noise near the carrier sets it at every band centre, 6.6 to 11.3 dB above the tank's share. The tail's share lies 6.9 to 13.2 dB below the tank's, short of the 10 dB aimed at in seven of the nine band centres (all but even and expansion mode at ss_1v62_m20), and the varactor group's 5.3 to 8.4 dB below it, short of the 6 dB aimed at in four; both stay open in `signoff/pending` after three recorded attempts each. Against the CI run of 6220b70, before the tail was gated by the pair enables and the buffer's reference gate was coupled to M, the tail's share at tt rose by 0.6 to 1.9 dB and pn_worst at ss_1v62_m20 moved from -109.26 to -108.97 dBc/Hz. The six devices of the tail's enable gate give 0.08 to 0.11% of the tail's noise power at M near twice the carrier (CI run of a35aaa1), and the cause of the rest of the rise was not studied. The enable driver then moved the tail's least margin (tt, odd) from 7.0 to 6.9 dB and pn_worst to -108.99 dBc/Hz. The datasheet gives every source's share at the nine band centres. In `make noise-convergence` at tt (outside CI, on a clean clone of 6220b70, before that change, extracted core with schematic blocks) every sensitivity that the estimate relies on moved by at most 1.8%, every share by at most 0.15 dB and the total by at most 0.04 dB when the injected charge and the pushes were halved or doubled and when the time step was halved (the switch and buffer gates' shared pushing, a bound, moved more in expansion and odd mode, where it is under 2.4 MHz/V), and a seeded transient-noise run agreed with the tank's share within 0.76 dB in each mode.

The crossing corners and the mismatch spread are in `doc/crossings.rst`; they were run on the circuit before the phase-noise rebuild and not run again. At slow transistors with low R and C, both overlaps fell to 1.3 to 1.4% there (open in `signoff/pending`), while the bands still joined. A coil that moves the modes 0.8% closer read 2.22% and 2.08% at that corner in a `signoff sim` run of the bands bench on a copy (extracted core, schematic blocks), as that page describes; it is not in the design, because only the bands bench at three corners was run on it.

The model, logic and flow rows come from the same CI run. The model bench fits each corner from its own transistor runs of the extracted core at a 2.5 ps step, with the start-up time read from the mode lines while EN is already high, as the FSM leaves reset (6.0 to 10.5 ns at tt, 7.5 to 15 ns at ss_1v62_m20 and 6.0 to 7.0 ns at ff_1v98_85). `model/params/` holds the parameters that the model bench fitted in the clean-clone CI run of 908bc13, which differ from those of the run above in the seventh significant digit. The search bench runs its three band-centre searches on the model as well, with the committed parameters of its corner and the timing of the transistor searches, and the model chose the transistors' mode for each target (row search_model_match, at tt). In `make searches` on commit 908bc13 (outside CI, extracted core, schematic blocks, model parameters of that commit) the transistor searches at ss_1v62_m20 and ff_1v98_85 chose each target's own band, and the model chose the same modes (row search_model_match_corners of `searches/lowtrio_searches.toml`, met at both), also when the model searches were run again with the parameters now committed against the same transistor logs. The low band's target lies near a tie at ss_1v62_m20, where the transistors count 31 in the middle band and 27 in the low band against TARGET 28, and the model 31 and 26, so which mode is kept there rests on the phase of PRESC against the count window. The FSM waits 62.5 ns before each count, longer than the code settling time. The routed FSM has 997 cells, within the budget of 1,000 (see `doc/design_failures.rst`). In the fault check of that run, the planted bank weight slip raised the calibration residual to 3.61 to 4.58% over the three corners (a patched copy still matches in LVS), the planted inverted SAR decision gave 1,029 failures in the FSM testbench, and the planted tail mirror ratio raised the supply current to 10.99 mA against its limit of 8. The datasheet is `doc/datasheet.rst`.

### Bench wall and CPU times in the CI run

These times come from the CI run of 046b9be named above, on a machine of 8 cores, as `bench/times.tcl` printed them there. A run's wall time spans its folder's files. Its CPU time is the user and system time of its ngspice runs, which GNU time writes beside each deck that a command bench (bands, noise, model, search) runs. The deck benches are run by signoff itself, one ngspice process each, and leave no CPU record, so their CPU time is not measured ("-"); the fsm and flow benches run no ngspice. signoff runs eight benches at a time and each command bench up to three ngspice processes, so the cores were shared throughout and each wall time is longer than the bench takes alone.

| Bench | Run | Wall time (s) | CPU time (s) |
|---|---|---|---|
| settle | tt, ss_1v62_m20, ff_1v98_85 | 1246, 1103, 1102 | - |
| model | tt, ss_1v62_m20, ff_1v98_85 | 1043, 1039, 889 | 1203, 1228, 1159 |
| bands | each corner | 912 to 927 | 1139 to 1172 |
| noise | each corner | 567 to 587 | 590 to 602 |
| search | tt | 661 | 1033 |
| whole | tt, ss_1v62_m20, ff_1v98_85 | 731, 521, 356 | - |
| whole | tt, each of 8 samples | 284 to 342 | - |
| supply | tt | 510 | - |
| flow | once | 278 | - |
| prescaler | each corner | 130 to 139 | - |
| codes | each corner | 136 to 144 | - |
| fsm | once | 51 | - |
| buffer | each corner | 15 to 16 | - |
| core (`lowtrio_core.toml`) | each corner | 52 to 55 | - |

The whole `.ci/run` took 54 minutes of wall time and 356 minutes of user CPU (`time .ci/run`), 24 minutes over the aim of 30 and within the limit of 120. The spec group of `lowtrio.toml` took 37 minutes and its fault check 15 minutes, most of it the bank weight slip, which runs the model bench again at every corner. The settle bench is the longest bench: it runs 810 ns with every control line through sky130_fd_sc_hd__buf_1, and a `signoff sim` of it at tt, with two other ngspice runs beside it, took 7.5 minutes of wall time on an earlier circuit. The model bench now holds each mode run 20 ns longer, because its mode lines rise 20 ns after EN. The bands bench, whose deck did not change, took 1,139 to 1,172 s of CPU a corner, against 1,056 to 1,066 s in the CI run of a35aaa1 and 767 to 772 s in that of 6220b70, and the cause was not studied. The noise bench's time step (2 ps) is printed as `max_step_ps`, and a 1 ps run on 6220b70 moved the estimate by at most 0.04 dB (`doc/phase_noise.rst`). `make searches` took 6 minutes of wall time and 33 minutes of user CPU on an otherwise idle machine. Every bench with a time-out in `signoff/lowtrio.toml` took at most half of it in this run.
