# kodyn

kodyn is a cell library for IHP SG13G2 built around the current-comparison domino (CCD) OR gate, together with the hit-detect block that uses it. The cells sit on a template of their own, 12 tracks high, which does not abut the kit's standard cells. Every cell is drawn from Python source with the kit's SG13_dev PCells, checked against a schematic that is kept apart from the layout, and judged by the project's sign-off command.

This release holds the template, the LEF writer, the characteriser, the keeper, path and vref benches and six cells, which are the central five (CCDOR8, CCDREF, DFF2, INV_X4 and TAP) and FILL. Every cell has its LEF, its Liberty at three corners and its Verilog model with a specify block. CCDOR8 and its bias cell CCDREF pass the drawn checks, the logic and Liberty checks and the keeper rows at every corner without mismatch. Two items of signoff's arcs check on CCDOR8 stay open as faults of signoff itself, with an own test in their place. DFF2, the dual-bit flop with one clock buffer, passes every check of `signoff` with its setup, hold, clock-to-output and pulse-width arcs. The central-five block, which registers 16 bits and ORs each byte with a CCDOR8, is placed and routed by OpenROAD with VREF pre-routed, passes signoff's routed check and its checks as a cell of its own, and is timed by OpenSTA at three corners. The path bench holds its period and hold slack at the three Liberty corners. Two rows of the block stay open: its launch flop is about 7% slower in ngspice than OpenSTA says, and the routed nets that cross VREF move it by up to 136 mV against a row of 10 mV (`signoff run signoff/kodyn.toml --only spec` at 355af92, described in doc/block.md). CCDOR16, the SFLD gates, DFF1, DFF4 and the full block follow. Everything that is not built yet is listed in `signoff/pending`.

## Getting started

You need these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, logic, Liberty, benches) |
| KLayout, Magic, Netgen | called by `signoff` |
| ngspice 45 | called by `signoff` and by the characteriser |
| OpenSTA 3.1.0 (`sta`) | times the kit's static tree that CCDOR8 is compared with, and the routed block |
| OpenROAD (`openroad`) | places, routes and extracts the block |
| OpenROAD-flow-scripts' ihp-sg13g2 platform under `$FLOW_HOME` | the layer map of the merge and the RC rules of the extraction |
| Yosys | reads the block's structural Verilog for its CDL |
| Icarus Verilog (`iverilog`) | the block's Verilog test |
| Python 3.12 | the virtual environment (set `PYTHON312` if it is not at the default path) |
| the ihp-sg13g2 kit under `$PDK_ROOT` | PCells, rule decks and models |

Build and check the library from the top folder:

| Command | What it does |
|---|---|
| `make` | makes the virtual environment, builds every cell's GDS, writes the LEF views, extracts each cell with `signoff extract`, characterises the Liberty, writes the Verilog models and the kit comparison, then places, routes and times the block |
| `make check` | runs `make`, the project's tests and `signoff run signoff/kodyn.toml`, then prints `signoff/pending` |
| `make cell CELL=INV_X4` | builds one cell, its LEF, its extraction and its Liberty (in `build/cell/lib`) |
| `make redraw CELL=CCDOR8` | builds one cell's GDS and LEF only, as the planted faults need |
| `make block` | places and routes the central-five block, merges its GDS, checks the VREF tracks and writes its CDL |
| `make timing` | extracts the routed block and times it at the three Liberty corners |
| `make picture` | draws `doc/central_five.png` from the merged block |
| `make views` | copies the rebuilt LEF, Liberty, Verilog and kit comparison over the committed views |

The virtual environment (`.venv`) and the uv cache (`.uv-cache`) stay inside the work tree, so the build needs nothing from your home folder.

Only a last line of `SIGNOFF PASS` from `signoff run` means that the library is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`, and no release is cut.

## Cells

| Cell | Function | Sites | Area (um²) | Kit cell | Kit area (um²) | State |
|---|---|---|---|---|---|---|
| INV_X4 | `Y = !A` | 4 | 9.68 | sg13g2_inv_4 | 10.89 | passes every check of `signoff` |
| TAP | NWell tie to VDD, substrate tie to VSS | 6 | 14.52 | none | | passes every check of `signoff` |
| FILL | rails, NWell and pSD only | 1 | 2.42 | sg13g2_fill_1 | 1.81 | passes every check of `signoff` |
| CCDOR8 | `Y = !CLK \| (A0 & ... & A7)`, CCD OR of active-low inputs | 19 | 45.97 | two sg13g2_nand4_1 into sg13g2_nor2_1 | 29.03 | passes every check of `signoff` but two arcs items, which stand open as faults of signoff with an own test in their place |
| CCDREF | keeper bias VREF | 56 | 135.48 | none | | passes drc, abutment, lvs, pex, lef, original and liberty; the keeper bench stands in for its logic and arcs |
| DFF2 | two rising-edge D flops with one clock buffer, `Q = D`, `QN = !D` | 33 | 79.83 | two sg13g2_dfrbpq_1 | 97.98 | passes every check of `signoff` |

The kodyn areas are the figures `CELL.area_um2` of `signoff run signoff/kodyn.toml` in the CI runs of 2026-12-20 that added the cells. The kit area of CCDOR8's static equivalent is the sum of its three macros. The kit areas are the `SIZE` of each macro in the kit's `sg13g2_stdcell.lef`.

INV_X4 has the kit's device sizes (4.48 um of pMOS and 2.96 um of nMOS) folded into two fingers, which the taller template allows. It is narrower than sg13g2_inv_4, and its area is 11% smaller. Its delay, slew, input capacitance and leakage are set against the kit cell's at typ_1p20V_25C in `doc/compare/INV_X4.md`, which `make` writes from both Liberty files. TAP is six sites wide because the kit's ntap1 PCell draws nBuLay around the tie, and rule NBL.b asks for 1.5 um between two such regions. The cell keeps half of that on every side, so that TAP cells may abut each other or stand in flipped rows above one another.

`doc/dff2.md` describes DFF2: its ports, clock phases, device sizes, layout and timing, with the hold of every bit. `doc/compare/DFF2.md` sets it against two sg13g2_dfrbpq_1 at every Liberty corner.

`doc/block.md` describes the central-five block: its ports, its place and route flow with the VREF pre-route, the merge, its sign-off and its timing, and the path and vref benches that judge it.

`doc/ccd.md` describes CCDOR8 and CCDREF: their ports, operation, device sizes with the ratios K and M, areas, keeper figures, timing and the sizing of the hold capacitor. `doc/keeper.md` describes the keeper bench. `doc/compare/CCDOR8.md` sets CCDOR8 against two sg13g2_nand4_1 into an sg13g2_nor2_1, timed by OpenSTA on the kit's Liberty, at every Liberty corner. At 1.2 V the static tree is the faster of the two.

## The template

The module `kodyn/template.py` is the single source of the template's numbers: the height of 12 tracks, the site `kodyn_site`, the rail width, the track grids, the NWell and pSD edges, the diffusion keep-outs at the left and right cell edges, the reserved Metal3 track for VREF and the largest TAP pitch. The layout generators and the LEF writer read it and repeat none of its numbers. The tests hold it to figures worked out apart from it.

Rows are flipped in pairs, so that neighbouring rows share a rail. The NWell and pSD edges are the same in every cell, so cells abut in any order and flip. TAP has no pSD near its NWell tie. The VREF track is the middle one, which is the only track that a flipped row maps onto itself.

You must place a TAP at least every `TAP_PITCH_MAX` along each row. The pitch comes from rule LU.a (20 um from any p+ diffusion in NWell to an NWell tie) with a margin of 5 um on each side of a TAP.

## Layout

Each cell has its own folder `cells/NAME` with its layout source (`NAME.py`), its schematic (`NAME.cdl`), its functional Verilog model (`NAME.v`) and its characterisation settings (`NAME.toml`). The layout source is a function that returns a gdsfactory component. DFF2's calls the flop family's generator in `kodyn/flop.py`, which takes the number of bits and every device width as parameters. Devices come from the kit's SG13_dev PCells, which are drawn in a separate KLayout layout, made static and copied into the cell as flat shapes. Their pin and label layers are dropped, so that only the cell's own labels name nets.

Layer numbers are read from the layer table of ihp-gdsfactory 2.0.1 (its `layers.yaml`). The package itself is not imported, because the import builds every PDK cell (`python -c "from ihp.tech import LAYER"` took 41 s and 44 s on this machine on 2026-12-20). Where the table lacks a layer, the project's own map in `kodyn/layers.py` stands in. At present every layer is found in the table, and a test holds the two maps equal.

The schematic is a source of its own and is never derived from the layout. Pin directions are taken from its `*.PININFO` line.

## Views

| View | Where | Made by | Committed |
|---|---|---|---|
| Schematic (CDL) | `cells/NAME/NAME.cdl` | source, kept apart from the layout | yes |
| Layout source | `cells/NAME/NAME.py` | source | yes |
| GDS | `build/gds/NAME.gds` | `kodyn.build` | no |
| LEF | `lef/NAME.lef`, `lef/kodyn_site.lef` | `kodyn.lef`, from the GDS and the CDL | yes, held equal to the rebuilt files by `signoff` |
| Extracted netlist | `build/extracted/NAME.spice` | `signoff extract` | no |
| Liberty | `lib/kodyn_CORNER.lib` | `kodyn.characterise`, from the extracted netlists | yes, held equal to the rebuilt files by `signoff` |
| Verilog | `verilog/NAME.v` | `kodyn.verilog`, from the functional model `cells/NAME/NAME.v` and the typical Liberty | yes, held equal to the rebuilt files by `signoff` |
| Kit comparison | `doc/compare/NAME.md` | `kodyn.compare`, from the kodyn and kit Liberty (and OpenSTA for the static tree of CCDOR8) | yes, held equal to the rebuilt files by `signoff` |

The LEF writer puts every pin on its own net's metal and covers all other metal with OBS. It refuses a layout whose outline is not a whole number of sites or not 12 tracks high, a signal pin that offers no Via1 landing on a track crossing, a rail that does not span the cell, a VREF pin that does not run along its reserved Metal3 track over the whole cell, and a label that names neither a port nor a net of the schematic. Labels of internal nets (A, E, DYN and K of a CCD gate, for example) are accepted on metal of that net and left out of the LEF, so that benches can probe those nets in signoff's extraction of a faulty layout.

## Characterisation

The characteriser runs ngspice on the netlist that `signoff extract` writes, with the kit's models, at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Tables are 5 by 5 (input slew by output load), delays are taken at 50% and slews from 20% to 80%, and the input edge is a straight ramp. Every input pin is characterised on its own. The Liberty also holds pin capacitance, leakage per input state and internal energy. `doc/characterisation.md` gives the definitions, the cell settings and the tests that hold the characteriser to hand calculations and a second simulation.

The Verilog models carry a specify block whose delays are read from the typical Liberty at 50 ps input slew and 10 fF load.

## Sign-off

`signoff/kodyn.toml` configures `signoff` for the library and includes the specification in `signoff/kodyn.limits.toml`. The specification and the list of allowed open rows are locked, and `signoff lock` compares them with the locked copies. `signoff/pending` holds every row, cell, fault and study that is not met or not built yet, each with its reason. A row may leave the list once nothing fails under it.

The design review of the architecture and the cases raised against it are kept in `doc/design_review.rst`.
