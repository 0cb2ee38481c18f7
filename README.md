# Lowtrio

Lowtrio is a tri-band LC VCO hard macro for SKY130 (sky130A, 1.62 to 1.98 V, -20 to 85 C). It covers 3.40 to 4.99 GHz without a gap for the divider chain of a wearable radio. One coupled coil gives three bands through its even, expansion and odd modes, so no switch sits in series with the coil. Each band is tuned by a 4-bit MIM bank and a varactor. A CML buffer drives the radio's divider, and a divide-by-32 prescaler lets a SystemVerilog calibration FSM pick the band at start-up.

```
 IREF ─► tail_mirror ──(4 mA)──► M ── coil ── A1 A2 B1 B2
                                              │  │  │  │
 lowtrio_core:  negm_pair x4   mode_switch x6   cap_bank x4   varactor x4
 EN_OUTER, EN_INNER ─► pair bias   SW_EVEN/EXP/ODD   CODE[3:0]   VTUNE
                                              │
 A1 ─(AC)─► cml_buffer ──► OUTP/OUTN ──► radio divider
                               └──► prescaler: cml_div2 ► cml_to_cmos ► tspc_div2 x4 ──► PRESC (f/32)
 CLK_REF, TARGET, WINDOW ──► cal_fsm ◄── PRESC, drives the mode lines, CODE and PRESC_EN
```

## Modes

| Band | Mode | Switches on | Pairs on | Half-circuit L |
|---|---|---|---|---|
| low | even | SW_EVEN (A1-B2, A2-B1) | outer, EN_OUTER | 2.62 nH |
| middle | expansion | SW_EXP (A1-A2, B1-B2) | inner, EN_INNER | 2.06 nH |
| high | odd | SW_ODD (A1-B1, A2-B2) | outer, EN_OUTER | 1.51 nH |

CODE[3:0] switches 18 fF units of MIM in binary steps (a set bit lowers the frequency), and VTUNE moves an nfet varactor whose gate bias follows a replica, so that its midpoint stays at VDD/2 over corners. After a code change the frequency settles to 0.1% within the time that the row code_settling states (at most 15 ns), so a calibration FSM must wait longer than that before it counts.

## Layout

The oscillator core (`lowtrio_core`: four negm pairs, six mode switches, four bank quarters and four varactors) is drawn in Magic by `layout/lowtrio_core.tcl` from the kit's own device generators. Each leaf cell has its own drawing script in `layout/`. The core has four-fold rotational symmetry about M, and each tank node owns one quadrant with its bank quarter and varactor. A pair and its mode switch sit between each two neighbouring nodes, and the two even-mode switches sit in the centre. Each pair is common-centroid, with its two devices split into halves stacked DP, DN, DN, DP. The bank quarters are one cell, with a dummy MIM unit at the end of the array. Each tank node leaves on two metal5 bars that meet at its corner of the centre square and are labelled at their outer ends, toward the coil, which is not drawn. The control and supply nets run on a metal3 ring, one loop a net, where they are labelled.

![Drawn core](doc/lowtrio_core.png)

The picture is drawn by `make plot` (`layout/plot.tcl`, which needs ImageMagick) from the GDS that `make layout` writes. The benches simulate the core from its C-only extraction, which `layout/extract.tcl` writes and `layout/merge.tcl` reduces to one device for each schematic device (144), by merging the fingers of each transistor. Transistors keep the name of their block (x1.xcore.xpair_a_0), so the noise estimate can still group them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 100 uA reference, drawn out of the pin |
| EN | in | tail and bias enable |
| EN_OUTER, EN_INNER | in | pair enables |
| SW_EVEN, SW_EXP, SW_ODD | in | mode switches |
| CODE3..CODE0 | in | capacitor bank code |
| VTUNE | in | fine tuning, 0.2 V to VDD - 0.2 V, calibrated at VDD/2 |
| PRESC_EN | in | prescaler enable, low after calibration |
| OUTP, OUTN | out | CML output to the radio's divider |
| PRESC | out | f/32, CMOS level |

Control inputs are CMOS levels from the calibration logic.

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
    make pushing    # the supply bench at 1.62, 1.8 and 1.98 V, for the datasheet
    make model-params  # copy each corner's fitted model parameters from the last signoff run
    make datasheet  # redraw doc/bands.png and doc/calibration.png from a signoff run (RUN=folder)

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Results

The figures below come from a run of `.ci/run` on a clean clone of commit fdb4a9b (2026-12-24), which ran `signoff run` on `signoff/lowtrio.toml` and `signoff/lowtrio_core.toml` and ended with SIGNOFF PASS on both. The later commits change only documents and bench time-outs. Every bench that holds the oscillator core simulates the drawn core from its merged C-only extraction, with the schematic netlists of the tail mirror, buffer, dummy loads and prescaler around it (view "extracted" below). The benches that hold PRESC_EN low (bands, model, noise, codes and settle) simulate `lowtrio_vco` from `bench/vco.spice`, the macro top with its prescaler cut after the CML divider, because the idle stages behind the divider took most of each run (see `doc/design_failures.rst`). The buffer and prescaler benches hold no core and simulate schematics alone. signoff's own report marks every row "on the schematic", because the blocks around the core are still schematics. The rows above the model rows come from transistors. The corners are tt (1.8 V, 27 C), ss_1v62_m20 (ss, 1.62 V, -20 C, high R and C) and ff_1v98_85 (ff, 1.98 V, 85 C, low R and C). Each figure is the worst over the corners that its row names.

| Row | Figure | Worst value | At | Limit | View | Run |
|---|---|---|---|---|---|---|
| band_low_edge | bands.f_min_ghz | 3.351 GHz | ff_1v98_85 | at most 3.40 | extracted | CI run |
| band_high_edge | bands.f_max_ghz | 5.106 GHz | ss_1v62_m20 | at least 4.99 | extracted | CI run |
| overlap_low_mid | bands.overlap_low_mid_pct | 2.48% | ff_1v98_85 | at least 2 | extracted | CI run |
| overlap_mid_high | bands.overlap_mid_high_pct | 2.40% | ff_1v98_85 | at least 2 | extracted | CI run |
| fine_covers_step | bands.fine_over_step | 1.63 | ss_1v62_m20 | at least 1 | extracted | CI run |
| swing | bands.swing_min_vpp | 0.978 Vpp | ff_1v98_85 | at least 0.6 | extracted | CI run |
| reach_top_channel (own row) | bands.odd_code0_mid_ghz | 5.037 GHz | ss_1v62_m20 | at least 4.94 | extracted | CI run |
| reach_bottom_channel (own row) | bands.even_code15_mid_ghz | 3.384 GHz | ff_1v98_85 | at most 3.434 | extracted | CI run |
| code_settling (own row) | codes.settle_ns | 10.00 ns | ss_1v62_m20 | at most 15 | extracted | CI run |
| phase_noise (estimate) | noise.pn_worst_dbc | -110.73 dBc/Hz | tt | at most -102 | extracted | CI run |
| phase_noise_stretch (estimate) | noise.pn_worst_dbc | -110.73 dBc/Hz | tt | at most -108, stretch | extracted | CI run |
| supply_current | supply.idd_max_ma | 6.52 mA | tt | at most 8 | extracted | CI run |
| settling | settle.t90_max_ns | 15.0 ns | ss_1v62_m20 | at most 50 | extracted | CI run |
| search_tt | search.wrong_modes | 0 | tt | at most 0 | extracted | CI run |
| whole_modes | whole.modes_dividing | 3 | every corner | at least 3 | extracted | CI run |
| whole_modes_mismatch | whole.modes_dividing | 3 in each of 8 samples | tt | at least 3 | extracted | CI run |
| buffer_top_swing (own row) | buffer.swing_5g4_vpp | 0.723 Vpp | ff_1v98_85 | at least 0.6 | schematic | CI run |
| prescaler_top_ratio (own row) | prescaler.ratio_5g6 | 32.000 | every corner | 31.84 to 32.16 | schematic | CI run |
| core_modes (lowtrio_core.toml) | core.modes_oscillating | 3 | every corner | at least 3 | extracted | CI run |
| core_area (stretch) | lowtrio_core.area_um2 | 67,392 um2 | | reported | extracted | CI run |
| calibration | model.cal_error_pct | 0.816% | ff_1v98_85 | at most 1 | model with the FSM RTL | CI run |
| model_agreement | model.freq_error_pct | 0.684% | ff_1v98_85 | at most 1 | model against extracted | CI run |
| search_model | model.search_wrong_modes | 0 | every corner | at most 0 | model with the FSM RTL | CI run |
| fsm_bench | fsm.failures | 0 of 6,945 checks | | at most 0 | RTL with the model | CI run |
| fsm_reset | fsm.unknown_outputs | 0 | | at most 0 | RTL | CI run |
| fsm_setup_slack | flow.setup_slack_ns | 2.13 ns | slow | at least 0 | routed | CI run |
| fsm_hold_slack | flow.hold_slack_ns | 0.104 ns | fast | at least 0 | routed | CI run |
| fsm_routed | flow.route_violations | 0 | | at most 0 | routed | CI run |

The bands in the same run, read over every code and VTUNE from 0.2 V to VDD - 0.2 V (extracted):

| Corner | Low (even), GHz | Middle (expansion), GHz | High (odd), GHz |
|---|---|---|---|
| tt | 3.209 to 3.852 | 3.693 to 4.488 | 4.310 to 5.238 |
| ss_1v62_m20 | 3.084 to 3.762 | 3.538 to 4.377 | 4.125 to 5.106 |
| ff_1v98_85 | 3.351 to 3.960 | 3.864 to 4.618 | 4.510 to 5.389 |

At code 8 in odd mode at tt, VTUNE at VDD/2 - 0.3 V, VDD/2 and VDD/2 + 0.3 V gives 4.638, 4.684 and 4.732 GHz, so the varactor tunes both ways from the calibration point. Every frequency is read at a maximum time step of 5 ps. A run at 2.5 ps on the same circuit at ff_1v98_85 read f_max 0.122% higher, f_min 0.045% higher and the code-8 frequencies 0.05 to 0.105% higher, and moved each overlap by less than 0.005 points, so the 5 ps figures read low by about that much.

The drawn core is 67,392 um2 (signoff's figure `lowtrio_core.area_um2`). It passes DRC in KLayout and in Magic and matches its schematic in LVS, and its merged extraction holds 144 devices and 413 capacitances. signoff puts 2,826 fF of wiring on the whole core (`lowtrio_core.wiring_fF`), and the core bench finds 151.5 to 157.8 fF on the four tank nodes. That is well above the 70 fF a node that the plan allowed, because the 175 fF fixed capacitor of each bank quarter was removed and the drawn wiring now takes its place (see the design review, T3). The two calibration-reach rows above, which set that budget, are met. The planted missing via is caught by LVS.

The phase noise is an estimate from charge injection and .noise at the operating point, which ngspice offers in place of a periodic noise analysis. In the CI run the worst band centre is expansion mode at tt (-110.73 dBc/Hz), where the tail's share (-111.1 dBc/Hz) lies 11 dB above the tank's (-122.1). The tail's share also exceeds the tank's in even mode at tt and ss_1v62_m20, and lies 0.8 to 22 dB below it at the other six band centres. The tank's share is -115.3 to -126.3 dBc/Hz over the nine band centres, and the core's lies 7 to 13 dB below it. The noise runs use a 1 ps maximum step (`max_step_ps`). The tail's share is the least certain part, because the sensitivity at the centre tap M still moves by more than 20% when the spacing of its injections doubles, from numerical noise between the injected and reference runs (open in `signoff/pending`). Two `signoff sim` runs of the noise bench at tt whose circuits differ only in the idle prescaler stages (see `doc/design_failures.rst`) agree on the tank's share within 0.03 dB, but put the tail's share 17 to 31 dB apart and the worst band centre at -114.64 dBc/Hz (odd) and -110.73 dBc/Hz (expansion).

The crossing corners and the mismatch spread are in `doc/crossings.rst`. At slow transistors with low R and C, both overlaps fall to 1.3 to 1.4% (open in `signoff/pending`), while the bands still join. A coil that moves the modes 0.8% closer read 2.22% and 2.08% at that corner in a `signoff sim` run of the bands bench on a copy (extracted core, schematic blocks), as that page describes; it is not in the design, because only the bands bench at three corners was run on it.

The model, logic and flow rows come from the same CI run. The model bench fits each corner from its own transistor runs of the extracted core at a 2.5 ps step, whose bias against a 1.25 ps run was 0.033 to 0.036% over the three corners. The model's code settling time (7.03, 10.09 and 5.57 ns in even mode at tt, ss_1v62_m20 and ff_1v98_85) matches that of its transistor runs to 0.01 ns, and the FSM waits 62.5 ns before each count. The routed FSM has 997 cells, within the budget of 1,000 (see `doc/design_failures.rst`). In the fault check of that run, the planted bank weight slip raised the calibration residual to 3.76 to 4.73% over the three corners (a patched copy still matches in LVS), the planted inverted SAR decision gave 977 failures in the FSM testbench, and the planted tail mirror ratio raised the supply current to 8.37 mA against its limit of 8. The datasheet is `doc/datasheet.rst`.

### Bench wall times in the CI run

These times come from the CI run of fdb4a9b named above, on a machine of 8 cores. signoff runs eight benches at a time, and each command bench (bands, noise, model, search) runs up to three ngspice processes, so about twenty processes share the cores for the first hour and each bench takes several times as long as it does alone.

| Bench | Run | Wall time (s) |
|---|---|---|
| noise | each corner | 3601 to 3640 |
| model | tt, ss_1v62_m20, ff_1v98_85 | 2146, 2120, 2092 |
| search | tt | 1592 |
| bands | each corner | 1534 to 1563 |
| whole | tt, ss_1v62_m20, ff_1v98_85 | 1378, 683, 674 |
| whole | tt, each of 8 samples | 563 to 809 |
| settle | tt, ss_1v62_m20, ff_1v98_85 | 1261, 1175, 1285 |
| supply | tt | 915 |
| flow | once | 520 |
| prescaler | each corner | 245 to 270 |
| codes | each corner | 181 to 227 |
| fsm | once | 97 |
| buffer | each corner | 21 to 46 |
| core (`lowtrio_core.toml`) | each corner | 59 to 61 |

The whole `.ci/run` took 104 minutes, against an aim of 30 and a limit of 120. The spec group of `lowtrio.toml` took 82 minutes and its fault check 19 minutes, most of it the bank weight slip, which runs the model bench again at every corner. The noise bench sets the spec group's length, because each corner needs a reference run and then an injection run, each 260 ns at a 1 ps step. In `signoff sim` runs at tt with at most ten ngspice processes on the same machine, the noise bench took 13 minutes, the model bench 8.5 minutes (against its aim of 10) and the bands bench 5.7 minutes. The bands bench had taken 19 minutes there before the idle prescaler stages were left out (see `doc/design_failures.rst`). The earlier CI run of ea25fa0, on a faster machine, took 61 minutes in all. The fsm bench (97 s) and the flow (520 s) are within their aims of 2 and 10 minutes. Each bench's time-out in `signoff/lowtrio.toml` allows at least about 1.5 times its time in this run.
