# DFF2

DFF2 holds two rising-edge D flops that share one clock buffer. Use it where you would place two single flops on the same clock. The clock pin drives only the first inverter of the shared buffer, so its capacitance per bit is about half that of a single flop with its own buffer. Each bit has a buffered Q and a buffered QN, because the hit-detect block feeds its SFLD gates from Q and its CCD gates from QN. The flops have no reset.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | clock; both bits capture on the rising edge |
| D0, D1 | in | data of bit 0 and bit 1 |
| Q0, Q1 | out | the stored bit |
| QN0, QN1 | out | the stored bit inverted |
| VDD, VSS | | supply and ground rails on Metal1 |

The Verilog model and the Liberty state `Q = D` at each rising edge of CLK and `QN = !Q`, with one `ff` group per bit. The state at power-up is unknown, so clock in a value before you rely on Q.

## Operation

Two inverters in series make the clock phases from CLK. The first drives CKN and the second drives CKP, and both phases run to both bits. Each bit is a master latch and a slave latch, each with a transmission gate and a clocked inverter in its feedback. While CLK is low, the master passes DB, the inverted D, and the slave holds. When CLK rises, the master holds and the slave passes the master's output to node S, which drives QN through one inverter and Q through two.

| Net | Meaning |
|---|---|
| CKN, CKP | clock phases, CKN = !CLK and CKP = CLK, one inverter apart |
| DB | D inverted by the input inverter |
| M, MB | master node and its inverse |
| S, SB | slave node (the polarity of D) and its inverse |

The two phases overlap at the rising edge of CLK. CKN falls one inverter delay after CLK rises, and CKP rises one inverter delay after that, so for that time both phases are low and the pMOS devices of both transmission gates conduct. A D that falls just after the edge can then pull the master node up through the master's pMOS, and the old value is lost. The design keeps that race harmless in two ways. The second clock inverter is wider than the first (1.2/0.6 against 0.6/0.3 um), which keeps the overlap short, and the input inverter has a minimum pMOS (0.15 um), which delays a rising DB by more than the overlap. In a schematic probe run on 2026-12-20 with 2 fF of wiring on each clock phase and 0.5 fF on every other internal net, a 0.30 um input pMOS gave a hold of about +10 ps for falling data at sf_1p20V_125C, and the 0.15 um pMOS moved it to about -6 ps. The hold of every bit after extraction is in the table under Timing.

## Device sizes

Sizes are W in um, with L = 0.13 um and one finger for every device. Bit 1 repeats bit 0.

| Stage | pMOS | nMOS |
|---|---|---|
| first clock inverter (CLK to CKN) | 0.60 | 0.30 |
| second clock inverter (CKN to CKP) | 1.20 | 0.60 |
| input inverter (D to DB) | 0.15 | 0.15 |
| master transmission gate | 0.30 | 0.30 |
| master inverter (M to MB) | 0.60 | 0.40 |
| master feedback, each of two in series | 0.20 | 0.15 |
| slave transmission gate | 0.45 | 0.45 |
| slave inverter (S to SB) | 0.60 | 0.40 |
| slave feedback, each of two in series | 0.20 | 0.15 |
| QN inverter (S to QN) | 0.90 | 0.60 |
| Q inverter (SB to Q) | 0.90 | 0.60 |

## Layout

DFF2 is drawn by the flop family's generator in `kodyn/flop.py`, which takes the number of bits and every device width as parameters, so DFF1 and DFF4 will come from the same source. The cell has one pMOS row under the VDD rail and one nMOS row over the VSS rail, with one poly column for each pMOS and nMOS pair and shared diffusion along each row. The clock buffer stands in the middle of the cell, and bit 0 is mirrored to its left, so that each bit has its input beside the buffer and its outputs at the outer end. CKN and CKP run across the cell on Metal1 between the rows, and a vertical Metal2 strap joins each drain net from one row to the other. The signal pins are on Metal1 at crossings of the horizontal and vertical tracks, and no Metal2 lies on the vertical track of a pin. The cell uses no Metal3, so the VREF stripe of a block may run over it.

The DFF2 figures are signoff's `DFF2.area_um2` in the CI run of 16db9fd, and the kit's is twice the `SIZE` of sg13g2_dfrbpq_1 in the kit's `sg13g2_stdcell.lef`.

| Figure | DFF2 | Two sg13g2_dfrbpq_1 |
|---|---|---|
| Sites | 33 | |
| Size (um) | 15.84 by 5.04 | |
| Area (um²) | 79.83 | 97.98 |

## Timing

Unless a figure here names another run, it comes from the Liberty committed with this release, which the CI run of 16db9fd characterised again and found equal. The Liberty gives every arc of DFF2 at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and `doc/compare/DFF2.md` sets the main figures against two sg13g2_dfrbpq_1 at each of those corners. A setup or hold point is the data edge, against the 50% point of the rising CLK edge, at which clock-to-Q has grown by 10% over its value with the data edge far from the clock. Both Q and QN of the bit must reach the captured level within that growth. Setup and hold come from the characteriser's bisection on a 3 by 3 grid of data slew by clock slew, with both bits capturing opposite levels in the same cycle (see `doc/characterisation.md`, section Flops).

The minimum pulse widths of CLK are one value each, taken at 50 ps clock slew, which is where the Verilog model and signoff read them. At typ they are 214 ps high and 204 ps low. If your clock edge is slower than 50 ps, allow a longer pulse than the Liberty states, because a slower edge leaves less of the pulse beyond the switching point.

QN switches before Q, because it is one stage after the slave node and Q is two. At typ, 50 ps clock slew and 10 fF, CLK to QN is 293 ps rising and 303 ps falling, against 356 ps and 340 ps to Q, so the CCD gates of the block, which take QN, see the earlier edge. Both are slower than the kit's flop (198 ps and 191 ps to Q). The clock buffer, the slave gate and the output stages are close to minimum size, and the extraction adds 27.9 fF of wiring (signoff's `DFF2.wiring_fF` in the same CI run), most of it on the clock phases that run across the cell.

The hold of each bit at 50 ps data slew and 50 ps clock slew is given below. A rising return is D rising back after a captured 0 (the rise_constraint of hold_rising), and a falling return is D falling back after a captured 1. The three Liberty corners are the committed Liberty. The cross corners come from a run of the same characteriser on the same extracted netlist at fs_1p20V_125C and sf_1p20V_125C on 2026-12-20, whose Liberty is not committed because OpenSTA does not time the block there.

| Corner | D0, rising return (ps) | D0, falling return (ps) | D1, rising return (ps) | D1, falling return (ps) | Shortest CLK to QN (ps) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5.5 | 19.9 | 20.9 | 12.7 | 292.7 |
| slow_1p08V_125C | 18.5 | 33.0 | 57.3 | 19.0 | 475.4 |
| fast_1p32V_m40C | 5.2 | 10.8 | 11.9 | 5.6 | 195.9 |
| fs_1p20V_125C | 7.6 | -0.8 | 17.9 | -8.0 | 302.7 |
| sf_1p20V_125C | 21.1 | 32.9 | 38.4 | 23.7 | 305.5 |

The hold is positive at every corner, largest at slow (57.3 ps) and at sf. The overlap of the clock phases therefore asks for data that stays put briefly after the edge, but it does no harm in use. The shortest clock-to-output of DFF2 exceeds its largest hold by at least 184 ps at every corner (at fast), so a DFF2 output that feeds a DFF2 input with no logic between them meets hold wherever the clock reaches the two cells within that time of each other. In the hit-detect block, the capture flop takes the domino outputs, which fall only after evaluate starts, and the input flops take ports, whose hold the block's constraints set.

Setup and hold depend a little on what the other bit does in the same cycle, because the two bits share the clock phases. On the schematic at typ, D0's setup grew by 4 ps and its hold of a captured 1 by 6 ps with D1 held instead of switching, while the two figures of a captured 0 moved the other way (`doc/characterisation.md`, section Flops). The Liberty holds the figures with both bits switching, and does not take the worse of the two conditions.
