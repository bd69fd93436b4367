# Keeper bench

The keeper bench measures whether the keeper of CCDOR8 holds DYN against the leakage that M2 mirrors, loses against one conducting leg, and lets M1 clamp the first stage. It is a command bench of `signoff`, written in `kodyn/benches/keeper.py`, and signoff runs it once per corner:

```
[[bench]]
name = "keeper"
cell = ["CCDOR8", "CCDREF"]
command = ".venv/bin/python -m kodyn.benches.keeper"
```

Both cells are listed, so that `$SIGNOFF_NETLIST` holds the netlist of CCDREF beside that of CCDOR8. With CCDOR8 alone, signoff writes only CCDOR8 into it. VREF of every copy of the cell comes from its own CCDREF on the same supplies.

## Figures

The rows `ccd8_hold`, `ccd8_keeper_margin`, `ccd8_leg_margin`, `ccd8_clamp` and `ccd8_switch` of the specification judge these figures:

| Figure | Condition | Value |
|---|---|---|
| `ccd8_hold_y_over_vdd` | CLK high, every input high | V(Y)/VDD |
| `ccd8_keeper_over_mirror` | CLK high, every input high, DYN held at VDD/2 | keeper current over M2 current, the lesser of two readings |
| `ccd8_mirror_over_keeper` | CLK high, one input low, DYN held at VDD/2 | M2 current over keeper current, least over the eight inputs |
| `ccd8_stage1_swing_over_vdd` | CLK high, one input low | (VDD - V(A))/VDD, greatest over the eight inputs |
| `ccd8_switch_over_vdd` | DC transfer curve of the inverter that drives Mk1 | input voltage where the output equals the input, over VDD |

The keeper current is read twice, once with DYNB as the first inverter gives it and once with the gate of Mk1 at VDD. A printed line names the reading that set the margin. The bench also prints the currents and voltages behind each ratio (for example `ccd8_leg_a3_m2_current_ua`, `ccd8_keeper_inverter_keeper_current_na`, `ccd8_vref_mv`), per input where the input matters, and the mirror ratio M from the drawn W/L (`ccd8_mirror_ratio`).

## Method

The hold state is bistable, so every DC point is reached along the path that the circuit takes. Each condition sweeps CLK from 0 to VDD in steps of VDD/120 and reads the last point. The switching point comes from a sweep of DYN with CLK high. Each condition is a circuit of its own, and ngspice loads them in turn in one process per corner.

The bench copies CCDOR8 and finds its devices by connectivity:

| Device | Found as |
|---|---|
| M2 | pMOS from VDD to DYN with its gate on A |
| Mk1 | nMOS from DYN to K |
| M1 | pMOS from VDD to A with its gate on A, or with its gate on a net that nothing else drives (M1 cut) |
| first inverter | pMOS from VDD and nMOS from VSS, gates on DYN, one output, which must be the gate of Mk1 |

Fingers are summed. The copy puts 0 V ammeters at the DYN side of M2 and Mk1 and at the A side of M1, takes the gate of Mk1 apart, and brings out A, DYN and DYNB as ports. A device that is missing or ambiguous stops the run.

The run fails, and prints no figure, when ngspice reports an error, a sweep stops before CLK reaches VDD, a table is missing, empty or garbled, a value is nan or outside its physical range (a voltage beyond the rails, a current that flows the wrong way), or a point was solved only by the transient fallback of ngspice. Gmin or source stepping in the hold condition fails the run too, because it can leave the path from pre-charge. Stepping in any other condition is reported in a printed line.

## Running it

Under signoff:

```
signoff sim signoff/kodyn.toml keeper --schematic --corner typ_1p20V_25C
```

Without signoff, you give the corner, and the bench writes its own header from the specification's corner:

```
.venv/bin/python -m kodyn.benches.keeper --corner fs_1p20V_125C
.venv/bin/python -m kodyn.benches.keeper --corner fs_1p20V_125C --netlist build/extracted/CCDOR8.spice --netlist build/extracted/CCDREF.spice
```

The first form takes the schematics in `cells/`. The run folder (`build/keeper/CORNER` by default) holds the bench copy, one circuit and one table per condition, the run deck and `keeper.log`.

## Fault ccd_m1_cut

With the gate of M1 cut from its drain, the gate settles on its own gate leakage, which is about 0.1 fA. With the default gmin of 1e-12, points that ngspice solved by source stepping left that gate near 0.3 V instead of 0.88 V at typ, so the bench sets gmin to 1e-18. On the schematic with the gate left floating, the first-stage swing was 0.605 to 0.652 VDD over the five corners, against 0.458 to 0.482 VDD for the intact cell.
