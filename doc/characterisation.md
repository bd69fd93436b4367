# Characterisation

The characteriser writes the Liberty views of the library from the netlists that `signoff extract` makes. It runs ngspice with the kit's device models at the three corners that OpenSTA times the block at, and writes one library per corner:

| Corner | Process | VDD (V) | Temperature (C) | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | `lib/kodyn_typ_1p20V_25C.lib` |
| slow_1p08V_125C | ss | 1.08 | 125 | `lib/kodyn_slow_1p08V_125C.lib` |
| fast_1p32V_m40C | ff | 1.32 | -40 | `lib/kodyn_fast_1p32V_m40C.lib` |

The corner values are read from the specification, so the characteriser repeats none of them. The resistor and capacitor model corners follow the specification too (wcs at slow, bcs at fast).

You run it with `make lib`, or by hand:

```
python -m kodyn.characterise INV_X4 TAP FILL CCDREF CCDOR8 [--corners typ_1p20V_25C] [--jobs 2]
```

The options `--cells`, `--extracted` and `--lef` name other folders for the settings, the netlists and the LEF views, such as the test cases under `tests/cases/characterise/`:

```
python -m kodyn.characterise DFF2 --cells tests/cases/characterise/cells \
    --extracted tests/cases/characterise/extracted --lef tests/cases/characterise/lef --output build/dff2
```

## Cell settings

Each cell folder holds `NAME.toml` beside the schematic and the layout source. Pin names and directions come from the schematic's `*.PININFO` line, and the extracted netlist must have the same ports in the same order.

| Key | Meaning |
|---|---|
| `kind` | `combinational`, `domino`, `flop`, `bias` (outputs with no function, such as CCDREF) or `physical` (no signal pins) |
| `window_ns` | time after each input edge in which the output must settle within 10% of its rail |
| `functions` | the Liberty function of each output, such as `Y = "!A"` |
| `index.slew_ns` | input slews of the tables (20% to 80%), rising |
| `index.load_pf` | output loads of the tables, rising |
| `clock` | domino: the clock pin, high in evaluate; flop: the clock pin, captured on its rising edge |
| `bits` | flop only: each data pin with its Q and QN, such as `D0 = ["Q0", "QN0"]` |
| `index.constraint_ns` | flop only: data and clock slews of the setup and hold tables |
| `bias` | domino only: input pins that the fixture drives and no function reads, such as VREF |
| `fixture` | domino only: SPICE lines around the cell with nets named by its ports, exactly as in the cell's `fixture` in signoff/kodyn.toml |

A bias cell takes `kind` alone.

Choose `window_ns` long enough for the largest load at the slowest corner. A point whose output does not settle inside the window stops the run with the point's name, so a short window is never written as a table value.

## What is measured

Every input pin is characterised on its own, in a transient that raises the pin and then lowers it, with a window after each edge. The other inputs are held in every state in which the output follows the pin, and each table point takes the state with the largest delay.

| Figure | Definition |
|---|---|
| Input edge | a straight ramp whose 20% to 80% time is the index value, so the full ramp is the index over 0.6 |
| Delay | from 50% of the input swing to 50% of the output swing |
| Slew | 20% to 80% of the output swing |
| Pin capacitance | charge drawn from the input source over one edge, over VDD, at the middle slew and the smallest load; `rise_capacitance` and `fall_capacitance` separately, `capacitance` the larger of the two |
| Internal energy | energy from VDD over the edge's window, less the settled leakage over the window, less the load's C·VDD² when the output rises |
| Leakage | DC operating point at every input state, summing the power of every source, so the gate leakage of the inputs is included; `cell_leakage_power` is the largest state |

Note that the falling-output energy of an inverter can be negative. While the input rises, the input source pushes the gate charge of the pMOS back into VDD, and the charge returns from VDD on the opposite edge. The sum of the rise and fall energies is the switching energy, which is the figure that signoff compares.

The extracted netlists of TAP and FILL hold only wiring capacitance, so their DC current in ngspice is zero and their Liberty leakage reads 0 pW. The well junctions are not part of the extraction, and the true leakage of these cells is not modelled.

## How a run works

The characteriser writes one deck per cell and corner into `build/characterise/CELL/CORNER/`, because starting ngspice with the kit's compiled models costs more than a single point. The deck loops over its points in `.control`, changing the source waveforms and loads between analyses. Each run folder holds a `.spiceinit` with `set num_threads=1` and the kit's OSDI models. A pool with one worker per core runs the decks, largest first, and prints the points done per cell and corner.

A run stops with an error for any of these:

- an ngspice error line, or a non-zero exit;
- a measurement that failed or never printed its value;
- an output that is not within 10% of its rail at the end of a window;
- a missing settings file, netlist, LEF or model library, or one that can't be read.

## Verilog models

`python -m kodyn.verilog` copies each cell's functional model from `cells/NAME/NAME.v` into `verilog/NAME.v` and adds a specify block. Its delays are read from the typical Liberty at 50 ps input slew and 10 fF load, by bilinear interpolation in the tables. A point outside a table fails.

## Domino cells

A domino cell is characterised with its fixture in the deck, so VREF of CCDOR8 comes from a CCDREF instance as it does in the block. The fixture gets a supply of its own, and its current is left out of the cell's leakage and energy, because CCDREF has a Liberty leakage of its own.

| Figure | How it is measured |
|---|---|
| CLK to Y, both edges | CLK rises, Y falls, CLK falls and Y rises, with each input low on its own and with every input low; each table point takes the slowest of these nine states for each edge |
| Input to Y | CLK rises with every input high, and after 1 ns the input falls and Y falls; this is the only input edge that evaluate allows, so the arc is `combinational_fall` with `cell_fall` and `fall_transition` only |
| Input setup | `setup_rising` against CLK, a scalar `rise_constraint` taken at the middle slew for both pins and the smallest load; see below |
| Pin capacitance | inputs from the edges of the input arc (fall in evaluate, rise in pre-charge); CLK from a cycle in which no input is low; VREF on a second circuit that is loaded after the main points, in which a source drives the VREF pin of a copy of the cell held in pre-charge |
| CLK hidden energy | a clock cycle with every input high, per CLK slew, as `rise_power` and `fall_power` of the CLK pin |
| Leakage | a DC sweep of CLK from 0 to VDD for every input state of the CLK arcs and for every input high, read at both ends, so the hold state is reached along the path that the circuit takes |

The input setup is the latest rise of the input, between the 50% points of the input and CLK, at which Y stays above 0.9 VDD through an evaluate phase of 100 ns. Each trial watches Y for 200 ns, because near the boundary the time at which Y switches moves by tens of nanoseconds with small changes in the run, such as the time step. ngspice finds it by bisection in `.control`: one trial at 1 ns before CLK, which must pass, one at the settle window after CLK, which must fail, and 12 halving steps. The characteriser reads every trial back and replays the bisection, so a trial that ngspice decided differently, a bisection that found no failing point and a failed measurement each stop the run. Setup figures are negative, because a leg that turns off shortly after CLK rises has not pulled DYN far enough to switch the first inverter.

Note that the evaluate phase length matters. A leg that conducts after CLK rises leaves node A below VDD, and M2 mirrors the slow recovery of A through M1 into DYN long after the leg is off. In a transient trial of this release on the extracted CCDOR8 at typ (its own CCDREF, 1 fF on Y, deck not committed), an input rising 0.25 ns after CLK left Y high at 10 ns and low at 20 ns, so a figure taken over 5 ns would have let it pass. The figure holds for evaluate phases up to 100 ns (clock periods up to 200 ns at half duty).

## Flops

A flop takes `clock`, `bits` and `index.constraint_ns` in place of `functions`. It has no reset, so every point first clocks in the state opposite to the one it measures. The Liberty holds one `ff` group per bit, with Q reading the state and QN its inverse.

| Figure | How it is measured |
|---|---|
| CLK to Q and QN, both edges | one transient per table load, on every output, in which a first clock edge clocks in 0 on every bit and each table slew in turn captures 1 and then 0 |
| Internal energy | energy from VDD over the window of edge B or C, less the settled leakage and the C·VDD² of the outputs that rise, shared out over the bits beyond the clock's idle energy; Q and QN of a bit switch in the same event, so both arcs carry its energy |
| Setup and hold | by bisection with 8 steps over 512 ps, on the grid of data slew by clock slew, with the smallest load |
| Minimum pulse width | by bisection with 8 steps over 512 ps, at 50 ps clock slew, with every bit capturing |
| Pin capacitance and hidden energy | one transient per slew, in which each D rises and falls while CLK is high and then CLK falls and rises with every D equal to its Q; capacitance at the middle slew |
| Leakage | every state of CLK, each D and each stored Q, reached by clocking in the stored bits and then holding each state of CLK and the data for 50 us in turn, one transient per stored state |

A setup or hold point is where clock to Q has grown by 10% over its value with the data edge far from the clock edge. That reference is taken in the same deck at the same slews, with the data edge at least 0.5 ns ahead of the clock. A trial passes when Q and QN of the bit reach the captured level, cross their midpoint only once, and switch within 1.1 times their reference delays. Setup is the latest data edge before CLK that passes, and hold is the earliest return of D after CLK that still passes, both between 50% points. Either can be negative, and is written with its sign. Setup takes its name from the data edge before the clock, and hold from the edge of the return, so the hold of a captured 1 is the `fall_constraint`. A pulse width passes by the same rule, with the delay taken from the clock edge that captures. The pulse widths are written as one value each, taken at 50 ps clock slew after a reference of their own at that slew, because that is the slew at which the Verilog model and signoff's arcs check read a scalar. Taken at the smallest constraint slew (20 ps), the high pulse of DFF2 at fast_1p32V_m40C was 134 ps, and signoff's check, in a full run on 2026-12-20 before the final commit of this release, found the cell still failing at 140.7 ps with a 50 ps clock edge. At the middle constraint slew (150 ps) the low pulse at typ_1p20V_25C was shorter than the clock ramp itself, which a pulse between two full ramps cannot show.

ngspice runs each bisection inside `.control`, and the reference delays pass to the searches as variables. The searches and their references run at a relative tolerance of 1e-3 instead of 1e-4, which halves their cost; against 1e-4 at 2 ps steps, setup and hold of this release's schematic at typ moved by up to 2 ps, one step of the search. A measure that fails leaves a value that fails the trial. Every bit searches in the same transients with its own bracket, and neighbouring bits capture opposite levels, so one transient serves both data edges. The characteriser reads every trial back, judges it again by the same rule and replays the bisection. A trial that ngspice judged differently, a trial off its midpoint, and a search whose ends do not bracket a change each stop the run.

Both search windows move to earlier offsets by a fifth of the data ramp less the clock ramp. On the DFF2 schematic at typ, setup grows and hold shrinks by about that much with a slower data edge or a faster clock edge, and the window stays 512 ps wide, so a point 150 ps off that trend still lies inside it.

The bits share the clock buffer, so what one bit does at the clock edge moves the other's figures. In runs of the characteriser on the DFF2 schematic test case (tests/cases/characterise/extracted/DFF2.spice) at typ on 2026-12-20, at the middle grid point, D0 searched alone with D1 held gave these setup and hold figures, against those with D1 searching its opposite edge in the same transients as the characteriser runs it:

| Figure of D0 | D1 searching, ps | D1 held, ps |
|---|---|---|
| setup, capturing 1 | 44 | 48 |
| hold, capturing 1 | -12 | -6 |
| setup, capturing 0 | 74 | 72 |
| hold, capturing 0 | 2 | -6 |

Neither condition is the worse throughout, and searching each bit alone would double the cost of the constraints, so the tables hold the figures with both bits searching. The clock to Q and QN tables are taken with every bit capturing, which at 0.4 ns and 0.1 pF was up to 6 ps slower on the capture of 1 than with the other bit held, and at most 1.2 ps faster on the capture of 0.

The internal nodes of the stacked feedback devices settle through leakage alone, over microseconds. In a trial of this release on the DFF2 schematic at typ, the supply current still fell by 3.6% between 0.5 us and 1 us of hold. Each leakage state is therefore held for 50 us and read at 25 us and 50 us, and the run stops when the two readings differ by more than 2%. The clock rises only with every D equal to its stored Q, so the stored bits stay put while the states follow each other, and the run stops when an output has left its level at the end of a hold.

DFF2 takes a settle window of 4 ns. With 2 ns, the 0.1 pF output at slow was still switching at the end of the window, so the current read there as leakage was a switching current and the internal energy came out negative.

On the DFF2 schematic test case, a corner planned 70 points before the pulse widths got their own reference (71 now), and took between 337 s and 375 s of ngspice at the three Liberty corners in runs on a shared machine during this release, about 70% of it in the setup and hold searches.

## Tests

The project's tests hold the characteriser to figures found apart from it:

| Test | Compared with |
|---|---|
| RC test cell (10 kohm into the table's load) | the closed-form response of a ramp into an RC, for delay and slew within 1%, and pin capacitance equal to the load |
| INV_X4 at 20 ps and 300 fF, typical | a deck written apart from the characteriser, within 2% for both delays and both slews; rise and fall differ there by more than five times that, so a swapped edge fails |
| RC test cell with a window of 0.5 ns, 2.2 ns and 2.33 ns | by the closed form, the 0.1 pF load reaches 90% of the swing 2.26 ns after the ramp, so the first two must fail and the last must pass |
| garbled netlist, missing netlist, missing kit | must fail |
| CCDOR8 CLK to Y at 150 ps and 1 fF, typical | a deck with nine CCDOR8 copies side by side (each input low on its own and every input low), each with its own CCDREF, within 2% or 2 ps for both edges, which differ there by more than 20% |
| CCDOR8 setup of A3, typical | the same deck form with the input rising on time and 30% later than the figure allows; Y must stay above 0.9 VDD through 100 ns of evaluate on time and end below 0.1 VDD when late |
| CCDOR8 pre-charge leakage, CCDREF leakage and the VREF capacitance, typical | a second deck with the fixture on its own supply, within 5% |
| setup bisection on made-up trials | a bisection that never fails, one that fails at its early end, a figure just under the threshold and a trial off its midpoint must each stop the run |
| slowest side state on made-up figures | the table takes the slowest of two states in both orders |
| DFF2 setup of D0 rising at the middle grid point, typical, on the schematic | a deck written apart from the characteriser that moves the data edge in 2 ps steps over 24 ps around the figure, with D1 falling at its own figure as in the characteriser, within one step plus the bisection's 2 ps; the two data edges differ by 30 ps, so a swap or a factor of 2 fails |

The comparison of INV_X4 with the kit's sg13g2_inv_4 is in `doc/compare/INV_X4.md`, which `python -m kodyn.compare` writes from both Liberty files.
