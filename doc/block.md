# The central-five block

The central-five block is the first stage of the hit-detect block. It registers 16 bits and tells you, one cycle later, whether any bit of the low byte and any bit of the high byte was set. It is built from the central five cells only (CCDOR8, CCDREF, DFF2, INV_X4 and TAP, with FILL), so that they are placed, routed and timed together before the other cells are drawn. The netlist is the structural Verilog in `block/central_five.v`, which no synthesis step changes.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clock; the flops capture on the rising edge; stop it low |
| d | in | 16 | the bits to test |
| hit_lo_n | out | 1 | OR of d[7:0] in the previous cycle, asserted low |
| hit_hi_n | out | 1 | OR of d[15:8] in the previous cycle, asserted low |
| VDD, VSS | | | supply and ground, on the Metal4 straps |

VREF stays inside the block. It is driven by the CCDREF instance and reaches the two CCDOR8 gates on the pre-routed Metal3 stripes described below.

## Operation

| Instance | Cell | Function |
|---|---|---|
| launch0 to launch7 | DFF2 | register d[2k] and d[2k+1] on the rising edge of clk |
| clock_inverter | INV_X4 | makes domino_clk = !clk, so the gates pre-charge while clk is high and evaluate while clk is low |
| gate_low, gate_high | CCDOR8 | AND of QN of the low byte and of the high byte, which is the inverted OR of the bits |
| reference | CCDREF | drives VREF for both gates |
| capture | DFF2 | samples both gate outputs on the next rising edge of clk; Q0 is hit_lo_n and Q1 is hit_hi_n |

The input flops launch on the rising edge of clk, while the gates pre-charge, so the gate inputs are stable long before evaluate starts at the falling edge. A gate's output Y falls during evaluate when any bit of its byte is 1, and the capture flop holds that level from the next rising edge. The gates take QN and not Q, because a CCD gate computes the AND of its active-low inputs. With clk stopped low the gates rest in evaluate, held by their keepers, which is the block's stop state. The stop state is checked without device mismatch, with which a gate has been seen to fall (see CCDOR8 and CCDREF, section Keeper rows).

## Place and route

`make block` places and routes the block with OpenROAD and merges its GDS. The flow is the project's own script, `flow/block.tcl`, with one file for each concern beside it:

| File | What it does |
|---|---|
| `flow/block.tcl` | reads the kit's technology LEF and the cells' LEF, places pins and cells, routes, fills and writes the results |
| `flow/floorplan.tcl` | the floorplan on `kodyn_site` and the tracks on the template's grid |
| `flow/taps.tcl` | TAP at both ends of every row and at the template's pitch |
| `flow/pdn.tcl` | the Metal1 rails, the Metal4 straps and the VREF pre-route |
| `flow/extract.tcl`, `flow/timing.tcl` | parasitic extraction and timing, see Timing |

The numbers of the template (site, row height, track pitch, VREF track and TAP pitch) reach the flow through `build/block/template.tcl`, which `python -m kodyn.block template` writes from `kodyn/template.py`. The flow repeats none of them.

The core has 8 rows of 130 sites (62.4 by 40.32 um), with its origin on the grid of the tracks, and the rows alternate R0 and MX so that neighbouring rows share a rail. The die adds 10 sites on the left and right and 12 tracks at the bottom and the top. The tracks of Metal1 to Metal5 are laid at x = 0.24 + 0.48 k and y = 0.42 k, because the kit's technology LEF puts Metal2 and Metal4 at an x offset of 0.

TAP stands at both ends of every row and every 62 sites between them, which is the template's largest pitch of 30 um rounded down to whole sites. OpenROAD's `tapcell` rounds its pitch to whole TAP widths and gives 28.8 um, which leaves a gap of 54 sites between taps, too narrow for CCDREF (56 sites). `flow/taps.tcl` therefore places the taps itself, in aligned columns, and the gap of 56 sites takes CCDREF exactly.

The power grid is drawn by `pdngen` before placement. The Metal1 rails follow the rows, and Metal4 straps of 0.6 um carry VDD and VSS over the TAP columns, with via stacks down to the rails. The straps stand over the TAP columns only, because each via stack puts Metal2 and Metal3 pads on the rail, and DFF2 and CCDOR8 have Metal2 of their own near their rails. The Metal4 straps are the block's VDD and VSS pins.

VREF is not left to the router. It is a second supply net of the core's voltage domain, with a Metal3 stripe of the VREF pin's width (0.30 um) centred on the reserved track of every row and one Metal4 link over all rows, joined to each stripe by Via3. The stripes run over the whole core width and cover the VREF pins of CCDOR8 and CCDREF, which lie along the same track. Routing obstructions on Metal3 keep signal nets off the tracks one pitch above and below each stripe. VREF has a grid of its own without pins, so it gets no port. Only Metal2 and Metal4 signal wires can cross it.

Signal nets are routed on Metal2 to Metal5, with Metal1 for pin access only. The block has no buffer cell yet, so the flow runs without a clock tree and without the resizer. FILL closes every gap, so that the wells and implants run through each row. The flow stops when the router leaves a violation.

| Output | What it is |
|---|---|
| `build/block/6_final.odb`, `6_final.def` | the routed block |
| `build/block/6_final.v` | the netlist with TAP and FILL, which OpenSTA reads |
| `build/block/central_five.lef` | the block's abstract from `write_abstract_lef` |
| `build/block/6_final.gds` | the merged GDS |

The results are not committed. Routing is repeatable. A run of `flow/block.tcl` on one thread wrote the same DEF as the run on two threads in the CI run of a61663f.

![The routed central-five block](central_five.png)

The picture above shows the merged GDS, with Metal3 drawn on top so that the eight VREF stripes stand out as the long horizontal lines. It is a generated file: `make picture` draws it with `python -m kodyn.picture` from `build/block/6_final.gds` and the kit's layer properties.

## Merge

`python -m kodyn.merge` reads the routed DEF with KLayout's LEF and DEF reader, with the platform's layer map (`sg13g2.map` of the ihp-sg13g2 platform of OpenROAD-flow-scripts), takes each cell's layout from `build/gds`, turns cell outlines off and leaves the routing obstructions out of the metal. Every pin of the DEF becomes a label on its own metal in the top cell.

signoff's routed check compares connectivity only, and it once passed a GDS made from an earlier placement of the same netlist. The merge therefore reads the GDS back and compares every instance (name, master, position and orientation) with the DEF's COMPONENTS. It refuses the pair and deletes the GDS when any of them disagree, and `make signoff` repeats that comparison (`python -m kodyn.merge --check`) before signoff reads the files. `tests/test_merge.py` holds the refusal, with an instance moved by one site and by one database unit, a changed master, name or orientation, and an instance added or dropped, and a missing or garbled DEF, which must fail.

## VREF tracks

After every merge, `python -m kodyn.vref_tracks` reads the merged GDS with the DEF's nets and fails when any Metal3 of another net lies on the VREF track or on the track above or below it in any row, when a signal touches VREF metal on Metal3, or when a row's stripe is missing or narrower than the pin. It also counts the signal wires that cross each stripe on Metal2 and Metal4, which are the nets that the vref bench switches. `tests/test_vref_tracks.py` holds it to a wire on each of the three tracks, a wire edge 5 nm inside and outside the band, a missing or narrow stripe and missing or garbled inputs.

| Row | Orientation | VREF track y (um) | Other Metal3 on the three tracks | Metal2 crossings | Metal4 crossings |
|---|---|---|---|---|---|
| ROW_0 | N | 7.56 | 0 | 22 | 3 |
| ROW_1 | FS | 12.60 | 0 | 22 | 3 |
| ROW_2 | N | 17.64 | 0 | 18 | 5 |
| ROW_3 | FS | 22.68 | 0 | 14 | 1 |
| ROW_4 | N | 27.72 | 0 | 13 | 1 |
| ROW_5 | FS | 32.76 | 0 | 13 | 1 |
| ROW_6 | N | 37.80 | 0 | 8 | 0 |
| ROW_7 | FS | 42.84 | 0 | 0 | 0 |

These are the figures that `make block` printed in the CI run of a61663f.

## Sign-off

`signoff run signoff/kodyn.toml` judges the block twice. Its routed check reads `build/block/6_final.odb` and the merged GDS, confirms that the block uses every row cell as now drawn, and runs the kit's DRC and LVS on the merged GDS. The block is also a cell of its own (`row = false`), so drc, lvs, pex, lef, original and logic judge it like any other cell:

| View | Where | Made by |
|---|---|---|
| Schematic (CDL) | `build/block/central_five.cdl` | `python -m kodyn.netlist`, from `block/central_five.v` through Yosys and the cells' CDL, never from the layout |
| Layout | `build/block/6_final.gds` | `python -m kodyn.merge` |
| LEF | `build/block/central_five.lef` | OpenROAD's `write_abstract_lef` |
| Verilog model | `block/central_five_model.v` | source, which includes the cells' models in `verilog/` and the structural netlist |

The block's CDL holds the 13 logic instances of the structural Verilog. TAP and FILL are added by the flow and hold no devices, so LVS matches the 487 transistors of the layout against it. The abstract keeps VREF inside: the flow sets the net back to a signal before it writes the LEF, so that its metal goes into the obstructions and not into a pin. The port order is stated in the block's `[[cell]]`, because the abstract lists the bus bits in the order of their names.

The logic check simulates the extracted block in ngspice and the model in Icarus through the block's own vectors, at a step of 5 ns (a 10 ns period). Each rising edge of clk launches a new value of d while the capture flop takes the result of the value before it, so one value passes per cycle: 0x0000, 0x0001, 0x8000 and 0xFFFF, which give every pair of levels of the two outputs. d changes only while clk is low, and the vectors end with clk low. signoff judges 8 steps of each output at each corner. The byte boundaries (0x0080, 0x0100 and more) are left to the Icarus test below, to keep the check within its time. `tests/test_block.py` runs the block in Icarus on the Verilog model alone, for 12 values of d, and on a deliberately broken copy whose CCD gates take Q instead of QN (`tests/cases/block/central_five_q.v`, finding 2 of the design review), which it must fail.

| Check | central_five |
|---|---|
| routed | uses all six row cells as now drawn; DRC clean and LVS matching on the merged GDS |
| drc | no violation |
| lvs | 487 devices and 21 ports match, port order as configured |
| pex | 460.7 fF of wiring |
| lef | 72 by 50.4 um, 21 pins, all metal under a PIN or OBS |
| logic | 8 steps of each output agree at all five corners |

These are the items of `signoff run signoff/kodyn.toml` in the CI run of a61663f, but for the logic row, which comes from `signoff run signoff/kodyn.toml --only logic` at f9e4ded, where the vectors were cut to four values. The block's area is signoff's `central_five.area_um2`, 3628.8 um² (72 by 50.4 um), and its core is 62.4 by 40.32 um. The 13 logic instances and the 24 TAP cells take 1304 um², 52% of the core.

## Timing

`make timing` extracts the routed block with OpenRCX and the platform's RC rules (`rcx_patterns.rules` of the ihp-sg13g2 platform, whose one model serves all three corners) and times it with OpenSTA at the three Liberty corners. `flow/timing.tcl` sets a clock of 10 ns on clk, propagated, and drives every input with a 50 ps ramp, so that no clock arc is read below the first index point of its table. It writes one report per corner in `build/block/timing/`, and `python -m kodyn.timing` collects them in `build/block/timing/summary.md`.

The falling edge of clk reaches the capture flop's D pins through INV_X4 and the CCD gates, so OpenSTA times that path as a clock used as data (finding 1 of the design review). It starts at the falling edge of clk and is checked against the capture flop's setup at the next rising edge. The capture flop's hold is checked against the pre-charge of the gate outputs after the rising edge. The domino input setup check holds the path from a launch flop's QN to a gate input against the gate's CLK, which rises at the falling edge of clk.

OpenSTA's `report_clock_min_period` weighs only paths that launch and capture on the same edge, so it misses the half-cycle paths that limit this block. The shortest period is therefore found by a bisection of the period on the worst setup slack, 20 steps from 0.1 to 10 ns, each with a fresh `create_clock`. The limit at every corner is the falling edge of clk through INV_X4 and gate_low into capture/D0, which needs half a period.

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Shortest period (ns) | 1.451 | 3.302 | 0.679 |
| Worst setup slack at 10 ns (ns) | 4.275 | 3.349 | 4.661 |
| Worst hold slack (ps) | 228 | 353 | 148 |
| Domino input setup slack at 10 ns (ns) | 4.933 | 4.839 | 4.957 |
| `report_clock_min_period` (ns), for comparison | 0.978 | 2.072 | 0.503 |

At typ the worst setup path is 35 ps through INV_X4 and 634 ps through CCDOR8's CLK to Y, against a setup of 56 ps. The worst hold path is the pre-charge of gate_high's output, 218 ps after INV_X4's 31 ps, against a hold of 21 ps. The figures come from `make timing` in the CI run of a61663f. The tests in `tests/test_timing.py` hold the report reader to missing and garbled reports and recompute the shortest period of a one-byte test block by hand from the Liberty tables (1.4598 ns against OpenSTA's 1.4594 ns in a run of `pytest -s -k tiny_block_period tests/test_timing.py` at d6544f8).

The shortest period and the hold slack that the specification judges come from the path bench below, which times the block on the wiring of signoff's own extraction.

## Path bench

The path bench (`python -m kodyn.benches.path`, signoff bench `path`) checks OpenSTA's timing of the block against ngspice on the flat extracted block. signoff runs it at every corner, and it does the following.

1. It loads every routed net in OpenSTA with the wiring that signoff's extraction gives it. That is the net's capacitance in the flat extracted block less the capacitance of the cells' own pin nets in their extracted netlists, which the Liberty tables already hold. `flow/timing.tcl` takes these loads from a Tcl file of `set_load` commands (`LOADS`) in place of the OpenRCX SPEF, and fails on any net that drives a load and has no entry.
2. At the three Liberty corners it runs `flow/timing.tcl` and prints the shortest period and the worst hold slack (`min_period_ns`, `hold_slack_ps`).
3. At typ and slow, the corners that the agreement row names, it compares two segments of the worst path with ngspice (finding 1 of the design review). The clock segment runs from the falling edge of clk at the port through INV_X4 and a CCDOR8 to the capture flop's D pin, and the launch segment from the rising edge of clk through a launch flop's QN to the CCDOR8 input. Both tools start at the same clock edge at the same port, with a 50 ps ramp from 20% to 80% on every input.
4. At every corner it prints the block's supply current with clk stopped high and every bit at 1 (`parked_high_ma`). At fs and sf, which have no Liberty, it says so and runs nothing else (finding 18).

The ngspice run launches one value per 10 ns cycle. Each gate evaluates once with each input low alone, which is the side state that the CLK to Y table holds, and the slowest of the eight is compared. The one-hot values end with the bit of OpenSTA's launch segment, and the next value clears that bit alone, so that its QN rises while no other bit moves. OpenSTA has no crosstalk analysis, and a neighbour moving the other way would count its coupling twice. The error of each segment is the difference of the two arrivals, and its bound is the larger of 5% of the ngspice arrival and 2 ps. `error_over_bound` is the larger of the two ratios.

| Segment | Corner | OpenSTA (ps) | ngspice (ps) | Error (ps) | Bound (ps) | Error over bound |
|---|---|---|---|---|---|---|
| clock, clk fall to capture/D0 through gate_low | typ_1p20V_25C | 675 | 684.5 | 9.5 | 34.2 | 0.28 |
| clock, clk fall to capture/D0 through gate_low | slow_1p08V_125C | 1525 | 1554.6 | 29.6 | 77.7 | 0.38 |
| launch, clk rise to gate_low/A1 through launch0/QN1 | typ_1p20V_25C | 277 | 296.6 | 19.6 | 14.8 | 1.32 |
| launch, clk rise to gate_low/A1 through launch0/QN1 | slow_1p08V_125C | 450 | 482.3 | 32.3 | 24.1 | 1.34 |

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | fs_1p20V_125C | sf_1p20V_125C |
|---|---|---|---|---|---|
| Shortest period (ns) | 1.469 | 3.332 | 0.691 | no Liberty | no Liberty |
| Worst hold slack (ps) | 245 | 379 | 158 | no Liberty | no Liberty |
| Parked current with clk high (nA) | 22.4 | 49.6 | 20.3 | 171 | 354 |

The figures come from `signoff run signoff/kodyn.toml --only spec` at 355af92. The period and hold rows hold at all three Liberty corners. The clock segment agrees within 0.4 of its bound, and the eight one-hot cycles lie within 1 ps of each other. The launch segment misses by a third of its bound at both corners, so the row `path_agreement` stays open in the pending list.

The launch flop is slower in the block than its Liberty says, because the routed wires over launch0 load its inner clock nets. The extraction gives launch0's inverted clock net ckn 7.33 fF in the block against 6.23 fF in the cell alone, and its buffered clock net ckp 6.40 against 5.44 fF. The clk wire alone couples 1.27 fF into ckn and 1.09 fF into ckp, and it switches against ckn at the very edge that launches the data. The second simulation `test_inner_clock_load_slows_the_launch_flop` in `tests/test_path_bench.py` runs DFF2 alone at typ with 5.72 fF on QN1, the load of qn[1]. It gave 274.6 ps from CLK to QN1 as extracted and 290.1 ps with the block's extra capacitance added to the flop's inner nets (`pytest -s` at 5320e03), which is most of the 19.6 ps. OpenSTA cannot see this from the Liberty. Routing blockages over the flop's clock buffer, or a flop whose clock nets lie under its own Metal2, would remove the cause.

A first version of the bench compared against OpenSTA on the OpenRCX SPEF and measured qn[0] at an edge where qn[1] fell. That gave 309.8 ps in ngspice against 272 ps in OpenSTA at typ (run of 4e10588), an error 2.4 times the bound. Part of it was the crosstalk of qn[1], which runs beside qn[0] with 2.9 fF between them, and part was the extraction. OpenRCX, with the platform's one-model rules, gives the routed nets less capacitance than signoff's extraction:

| Net | OpenRCX SPEF (fF) | Sign-off extraction less the cells' own pin nets (fF) |
|---|---|---|
| clk | 14.1 | 25.8 |
| domino_clk | 3.64 | 4.78 |
| domino_lo_n | 2.14 | 3.46 |
| qn[0] | 4.29 | 6.07 |

On the sign-off extraction the shortest period grows from 1.451 to 1.469 ns at typ and from 3.302 to 3.332 ns at slow. `make timing` keeps the OpenRCX SPEF, so that the flow can time a block before signoff extracts it.

You can run the bench outside signoff with `python -m kodyn.benches.path --corner typ_1p20V_25C`, which works in `build/path/CORNER/` and reads `build/extracted/central_five.spice`. `tests/test_path_bench.py` holds the comparison to errors just past the bound in both segments, to both orders of unequal errors, to missing and garbled OpenSTA reports and ngspice tables, to a hand calculation of the bound at 30 and 80 ps, and the net loads to a hand calculation on a two-inverter ring. It also times the one-byte test block with loads equal to its SPEF's lumps and gets the same period.

## VREF ripple and settling

VREF is a high-impedance node at 0.05 to 0.2 V, so every wire that crosses it couples into it. The vref bench (`python -m kodyn.benches.vref`, signoff bench `vref`) runs two transients of the flat extracted block at every corner.

1. The disturbance run starts in pre-charge from the operating point, which is the settled state. The operating point leaves a flop's master latch in either state, so `.ic` sets every master to the level that d = 0 gives. All sixteen bits of d rise together in the first low phase and then toggle together 0.3 ns after each rising edge of clk, for four edges. At each rising edge every QN then moves the same way as every d, so every routed net that crosses VREF switches in one direction in one cycle and in the other direction in the next. Both CCDOR8 see every input low in one cycle, so they evaluate and pre-discharge, and every input high in the next. The bench checks every bit and both gate outputs at the end of each cycle and fails if the run did not happen as planned. `ripple_mv` is the larger of the peak rise and the peak fall of VREF from its settled value.
2. The power-up run ramps VDD and clk from 0 in 10 ns with every d at 0 and runs for 200 us. `settle_us` is the last time VREF lies outside 10 mV of its operating point at full VDD. The bench fails, and prints no settling time, if VREF ends outside that band or has been inside it for less than the last fifth of the window.

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | fs_1p20V_125C | sf_1p20V_125C |
|---|---|---|---|---|---|
| Settled VREF (mV) | 107.7 | 127.4 | 94.5 | 49.2 | 199.1 |
| Peak rise (mV) | 41.2 | 21.9 | 54.9 | 29.4 | 19.6 |
| Peak fall (mV) | 116.2 | 63.4 | 135.9 | 89.1 | 45.1 |
| Ripple (mV), row at most 10 | 116.2 | 63.4 | 135.9 | 89.1 | 45.1 |
| Settling after power-up (us), stretch row at most 100 | 32.4 | 9.2 | 34.6 | 2.3 | 0.04 |

The figures come from the same run at 355af92. The ripple misses the row at every corner, by 13.6 times at ff, so the row `vref_ripple` stays open. The settling row is met.

The crossings cause it. The extraction gives 56 routed nets a coupling to VREF, 18.6 fF in all, and the largest are clk (1.9 fF), qn[12] (1.5 fF), qn[8] (1.4 fF) and qn[7] (1.2 fF). The second simulation in `tests/test_vref_bench.py` runs the disturbance at ff for two edges twice, as extracted and with every coupling capacitor between VREF and a routed net moved to VSS. It gave 135.9 mV as extracted and 11.2 mV held still (`pytest -s` at 5320e03). The gates and clocks alone therefore move VREF by 11.2 mV at ff, just past the row, and the crossings add the rest.

A study with an ideal capacitor added from VREF to VSS (`--only disturbance --extra-capacitance C`, and `--only power_up --window-us 2000` for the settling, runs of the bench at a4f3ea9) shows what capacitance alone would take:

| Capacitor added | 0 | 0.5 pF | 1 pF | 2 pF |
|---|---|---|---|---|
| Ripple at ff (mV) | 135.9 | 24.5 | 13.5 | 7.1 |
| Ripple at typ (mV) | 116.2 | 21.6 | 12.0 | 6.4 |
| Settling at ff (us) | 34.6 | | 615 | 1585 |
| Settling at typ (us) | 32.4 | | 463 | 1066 |

The ripple at ff fits a VREF net of about 110 fF. CD stays at 1.4/24 um in this release. About 2 pF would meet the row, which is 18 times the whole net today, and it would slow the power-up to about 1.6 ms against the 100 us stretch row. The cause has to be taken out of the routing first. Fewer stripe rows (VREF runs over all eight rows today, while only rows 0, 1 and 4 hold a cell that uses it) and more distance between VREF and the signal wires would cut the coupling, and CCDREF's redraw in step 8 can then size CD for what remains.

You can run the bench outside signoff with `python -m kodyn.benches.vref --corner fast_1p32V_m40C`. The study options `--held-still` and `--extra-capacitance` are refused under signoff.
