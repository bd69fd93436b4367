# CCDOR8 and CCDREF

CCDOR8 is a current-comparison domino (CCD) OR gate of eight active-low inputs. CCDREF is the leakage replica that biases the keepers of every CCD gate on its VREF net. Place one CCDREF in a block and join its VREF pin to the VREF pins of the gates with a Metal3 stripe along the reserved track of each row. Both cells carry VREF as a Metal3 pin over their whole width, so the stripe joins them by overlap.

## Ports

| Cell | Port | Direction | Meaning |
|---|---|---|---|
| CCDOR8 | A0 to A7 | in | data inputs, active low |
| CCDOR8 | CLK | in | pre-charge while low, evaluate while high |
| CCDOR8 | VREF | in | keeper bias from CCDREF; no logic input |
| CCDOR8 | Y | out | low when any input is low during evaluate |
| CCDREF | VREF | out | keeper bias, about 0.1 V |
| both | VDD, VSS | | supply and ground rails on Metal1 |

In positive logic CCDOR8 computes `Y = !CLK | (A0 & A1 & ... & A7)`, which the Verilog model states. The cell is named for the OR that it forms on active-low data: Y falls in evaluate as soon as one input is low. While CLK is low, Y is high and the inputs may change freely. They must not rise while CLK is high, beyond the setup figure of the Liberty (see Timing and power). CLKB is made inside the cell, so you route a single clock.

## Operation

While CLK is low, Mpre holds node A at VDD and Mdis holds DYN low. When CLK rises, a low input turns its pull-up leg on, and current flows from VDD through the diode M1, node A, the leg and Meval to VSS. M2 mirrors it into DYN, and the three inverters turn the rise of DYN into a fall of Y. With every input high only leakage flows through M1, and the keeper (Mk1 in series with Mk2, whose gate is VREF) holds DYN low. Mk1 is driven by the first inverter and sits next to DYN, so that Mk2's drain does not swing with DYN and kick VREF.

CCDREF copies the pull-up leakage of the widest gate it serves (M7, 2.4 um wide, behind a copy of M1 and Meval), mirrors it through M5 into the diode M3, and so sets VREF. Mk2 and M3 have the same channel length, so the keeper current follows the leakage over every corner, though not over device mismatch (see Keeper rows). CD holds VREF against the kicks of the keepers.

## Device sizes

Sizes are W/L in um, with L = 0.13 um unless given. Every device is one finger unless given.

| Device | CCDOR8 | Device | CCDREF |
|---|---|---|---|
| M1 | 0.25 | M6 | 0.35 |
| P0 to P7 | 0.15 | M7 | 2.40 in 4 fingers |
| Mpre, Meval | 0.15 | M8 | 0.15 |
| M2 | 1.20 | M5 | 1.40 |
| Mdis | 0.15 | M4 | 0.15 |
| Mk1 | 0.15 | M3 | 0.15/0.26 |
| Mk2 | 0.30/0.26 | CD | 1.4/24, nMOS |
| first inverter (p/n) | 0.80/0.15 | | |
| second inverter (p/n) | 0.60/0.15 | | |
| output inverter (p/n) | 0.30/0.60 | | |
| clock inverter (p/n) | 0.30/0.15 | | |

The mirror ratio M is W/L of M2 over W/L of M1, which is 9.23 over 1.92, so M = 4.8. The keeper ratio K takes Mk1 and Mk2 in series as the keeper, with W/L of 1/(0.13/0.15 + 0.26/0.30) = 0.577, against M2 as the evaluation device, so K = 0.577/9.23 = 0.0625. The currents that the keeper bench prints give a larger mirror ratio than the drawn one (about 6.2 at typ in the bench's leg condition), because M1's narrow finger conducts less per unit width than M2's wide one, and M2 sees a larger drain voltage. A run of the two devices alone at typ traced 27% of the excess to the width and 2% to the drain voltage.

## Area

| Cell | Sites | Area (um²) | Kit equivalent | Kit area (um²) |
|---|---|---|---|---|
| CCDOR8 | 19 | 45.97 | two sg13g2_nand4_1 into an sg13g2_nor2_1 | 29.03 |
| CCDREF | 56 | 135.48 | none | |

The kodyn areas are the figures `CELL.area_um2` of `signoff run`. The kit area is the sum of the `SIZE` of each macro in the kit's `sg13g2_stdcell.lef` (10.89, 10.89 and 7.26 um²). CCDOR8 is 58% larger than its static equivalent, because the taller template holds two rows of pull-up legs and the mirror, keeper and three output inverters beside them. CD takes most of CCDREF, since an nMOS capacitor at VREF of about 0.1 V works in depletion and gives little capacitance per area. There is one CCDREF per block.

## Keeper rows

The keeper bench (see `doc/keeper.md`) holds CCDOR8, with CCDREF in the circuit, to these rows of the specification at every corner:

| Row | Limit |
|---|---|
| `ccd8_hold` | Y at least 0.9 VDD in DC with CLK high and every input high |
| `ccd8_keeper_margin` | keeper current at least 2 times the M2 current with DYN at VDD/2 and every input high |
| `ccd8_leg_margin` | M2 current at least 10 times the keeper current with DYN at VDD/2 and one input low |
| `ccd8_clamp` | VDD minus V(A) at most 0.5 VDD in DC with one input low |
| `ccd8_switch` | switching point of the first inverter at least 0.5 VDD |

These figures come from the signoff run of the CI run on a clean clone on 2026-12-20 (two cores), on the netlists that `signoff extract` made from the layouts, with the limits in the first row:

| Corner | hold (Y/VDD) | keeper margin | leg margin | clamp (swing/VDD) | switch (/VDD) |
|---|---|---|---|---|---|
| limit | at least 0.9 | at least 2 | at least 10 | at most 0.5 | at least 0.5 |
| typ_1p20V_25C | 1.00000 | 7.98 | 22710 | 0.471 | 0.527 |
| slow_1p08V_125C | 1.00000 | 7.67 | 949 | 0.458 | 0.538 |
| fast_1p32V_m40C | 1.00000 | 4.96 | 222896 | 0.482 | 0.524 |
| fs_1p20V_125C | 0.99999 | 5.56 | 1270 | 0.461 | 0.506 |
| sf_1p20V_125C | 1.00000 | 4.81 | 392 | 0.464 | 0.571 |

These rows are judged at the corners without device mismatch. With mismatch, CCDOR8 has been seen to lose its hold with every input high and give a false hit, both in the stop state and in the evaluate phase of a slow clock. Monte Carlo on the mirror is planned for the next release.

The keeper margin is the lesser of two readings. At fast_1p32V_m40C it was the reading with Mk1's gate forced to VDD, and at the other corners the reading with DYNB from the first inverter. The tightest figures are the switching point at fs_1p20V_125C (1% above its limit), the clamp at fast_1p32V_m40C (4% below its limit) and the keeper margin at sf_1p20V_125C. Note that the first inverter's pMOS must stay one finger of 0.80 um or grow, because in a test netlist with that pMOS split into two fingers of 0.40 um the switching point at fs fell to 0.501 VDD.

## Timing and power

The Liberty of both cells is characterised on the extracted netlists at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, with a CCDREF instance feeding VREF of every CCDOR8 deck (see the characterisation guide, section Domino cells). CCDOR8 has these arcs and checks:

| From | To | Kind | Tables |
|---|---|---|---|
| CLK rising | Y falling | evaluate, slowest of each input low alone and every input low | `cell_fall`, `fall_transition` |
| CLK falling | Y rising | pre-charge | `cell_rise`, `rise_transition` |
| Ai falling | Y falling | `combinational_fall`, CLK already high | `cell_fall`, `fall_transition` |
| Ai rising | CLK rising | `setup_rising`, scalar | `rise_constraint` |

An input may only turn its leg off (rise) during pre-charge or within the setup figure of the CLK rise. The figures are negative, so an input may rise a little after CLK. They hold for an evaluate phase of up to 100 ns, because a leg that conducts after CLK rises leaves node A low and M2 keeps charging DYN while A recovers. Falling inputs are allowed at any time, and a fall during evaluate only delays Y.

These figures are read from the Liberty that `make lib` wrote for the commit that added them, and doc/compare/CCDOR8.md gives the delays and energies at 50 ps and 10 fF beside the kit's static tree:

| Corner | Setup of A0 to A7 (ns) | Ai (fF) | CLK (fF) | VREF (fF) | CCDREF leakage (pW) |
|---|---|---|---|---|---|
| typ_1p20V_25C | -0.167 to -0.163 | 0.48 to 0.56 | 3.19 | 1.96 | 278 |
| slow_1p08V_125C | -0.233 to -0.226 | 0.47 to 0.55 | 3.14 | 1.90 | 1983 |
| fast_1p32V_m40C | -0.113 to -0.109 | 0.49 to 0.57 | 3.25 | 2.03 | 164 |

While an input is low in evaluate, a steady current flows through M1, the leg and Meval. The same Liberty gives it as the leakage of that state, 2.1 uW at typ (1.75 uA from VDD), so the block's power figure must count the time that a hit is held in evaluate. The leakage of CCDOR8 leaves out CCDREF, whose own Liberty carries it, because one CCDREF serves every gate on its VREF net.

## Planted faults

Three faults of CCDOR8 are planted by signoff's faults check, each as a patch in `tests/faults/` that `make redraw CELL=CCDOR8` rebuilds into a layout and LEF. signoff then extracts the faulty layout itself. The readings come from the faults check of the CI run on a clean clone on 2026-12-20 (two cores) that added `ccd_clk_swap`, in which all three were caught:

| Fault | Change | Caught by | Reading |
|---|---|---|---|
| `ccd_m1_cut` | M1's gate cut from its drain, in the schematic and the layout | row `ccd8_clamp` | first-stage swing 0.605 to 0.652 VDD over the five corners, against 0.458 to 0.482 VDD intact |
| `ccd_m2_width` | M2 drawn 1.215 um wide against 1.20 um in the schematic, the first 5 nm grid point past the 1% tolerance | lvs | M2 is W=1.2 in the schematic and W=1.215 in the layout |
| `ccd_clk_swap` | Mpre and Meval on CLKB and Mdis on CLK, in the schematic and the layout | logic | 556 of 566 steps differ at typ, the first with every input low in pre-charge, where Y sat at 0 V against the model's 1 |

The layout draws M1's gate tie as a step of its own, with the gate poly long enough to keep rule Gat.e without it, so that the cut fault fails only the clamp row and not DRC. The labels of A, E, DYN and K let the keeper bench probe those nets in the faulty extraction.

## Bias and hold capacitor

CD was sized at the fast corner, where the kick on VREF is largest. In a schematic transient of this release, one CCDREF drove four CCDOR8, each with one input low and 10 fF on Y, with CLK rising on all four together at 1.32 V and -40 C. The peak rise of VREF over its pre-charge value of 95 mV was:

| CD (W/L, um) | VREF ripple |
|---|---|
| none | 143 mV |
| 8/1 | 19.7 mV |
| 1.4/16 | 11.3 mV |
| 1.4/24 | 7.8 mV |

CD of 1.4/24 um leaves about 2 mV of the specification's 10 mV ripple row for the wires of a routed block that cross VREF. The ripple row itself is judged on the extracted routed block. Note that VREF is a high-impedance node, so it settles slowly after power-up and after a long stop in evaluate, and a gate held in evaluate before VREF has settled has no keeper.
