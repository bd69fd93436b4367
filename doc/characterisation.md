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
python -m kodyn.characterise INV_X4 TAP FILL [--corners typ_1p20V_25C] [--jobs 2]
```

## Cell settings

Each cell folder holds `NAME.toml` beside the schematic and the layout source. Pin names and directions come from the schematic's `*.PININFO` line, and the extracted netlist must have the same ports in the same order.

| Key | Meaning |
|---|---|
| `kind` | `combinational` or `physical` (no signal pins) |
| `window_ns` | time after each input edge in which the output must settle within 10% of its rail |
| `functions` | the Liberty function of each output, such as `Y = "!A"` |
| `index.slew_ns` | input slews of the tables (20% to 80%), rising |
| `index.load_pf` | output loads of the tables, rising |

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

## Cells still to come

Each kind of cell is a planner module with two functions: `plan` turns a cell and a corner into points, and `reduce` turns the measured figures into a result for the Liberty writer. Domino gates and flops will join as planners of their own, with these arcs:

| Kind | Arcs |
|---|---|
| domino | CLK to output for both edges; one input edge to the output; a `setup_rising` check of each input against the CLK edge that starts evaluate, at one grid point; VREF fed by a CCDREF instance added to the deck as a fixture |
| flop | CLK to Q and QN; setup and hold of each D by bisection with a fixed count of steps in `.control`; the minimum pulse width of CLK high and low |

## Tests

The project's tests hold the characteriser to figures found apart from it:

| Test | Compared with |
|---|---|
| RC test cell (10 kohm into the table's load) | the closed-form response of a ramp into an RC, for delay and slew within 1%, and pin capacitance equal to the load |
| INV_X4 at 20 ps and 300 fF, typical | a deck written apart from the characteriser, within 2% for both delays and both slews; rise and fall differ there by more than five times that, so a swapped edge fails |
| RC test cell with a window of 0.5 ns, 2.2 ns and 2.33 ns | by the closed form, the 0.1 pF load reaches 90% of the swing 2.26 ns after the ramp, so the first two must fail and the last must pass |
| garbled netlist, missing netlist, missing kit | must fail |

The comparison of INV_X4 with the kit's sg13g2_inv_4 is in `doc/compare/INV_X4.md`, which `python -m kodyn.compare` writes from both Liberty files.
