"""VREF bench tests."""

import json
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kodyn.benches import netlist, vref
from kodyn.benches.vref import BAND, NET, Disturbance, Setup, VrefError
from kodyn.characterise import corners

FOLDER = CASES / "vref"
TABLES = FOLDER / "tables"
BLOCK = ROOT / "build" / "extracted" / "central_five.spice"
FAST = "fast_1p32V_m40C"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
WINDOW = 200e-6
FINAL = 0.095


def limits() -> dict[str, dict]:
    rows = tomllib.loads((ROOT / "signoff" / "kodyn.limits.toml").read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("vref.")}


def trace(corners_us: list[tuple[float, float]], step_us: float = 1.0) -> tuple[list[float], list[float]]:
    """A power-up trace straight between the given points (us, mV), sampled every step."""
    times, values = [], []
    count = round(corners_us[-1][0] / step_us)
    for index in range(count + 1):
        moment = index * step_us
        for (start, low), (stop, high) in zip(corners_us, corners_us[1:]):
            if start <= moment <= stop:
                level = low + (high - low) * (moment - start) / (stop - start)
                break
        times.append(moment * 1e-6)
        values.append(level * 1e-3)
    return times, values


# Settling time from made-up traces

def test_trace_that_settles_gives_its_last_exit():
    times, values = trace([(0, 0), (10, 200), (110, 100), (200, 100)])
    settled = vref.settle_time(times, values, FINAL, WINDOW)
    print(f"settled at {settled * 1e6:.4f} us")
    assert settled == pytest.approx(105e-6, abs=1e-10)


def test_trace_that_never_settles_fails():
    times, values = trace([(0, 0), (10, 200), (200, 120)])
    with pytest.raises(VrefError, match=r"\+25.00 mV from its final value at the window's end"):
        vref.settle_time(times, values, FINAL, WINDOW)


@pytest.mark.parametrize("enters_us, settles", [(159.5, True), (160.5, False)])
def test_trace_inside_the_band_only_for_the_last_fifth_fails(enters_us, settles):
    print(f"enters the band at {enters_us} us")
    times, values = trace([(0, 0), (10, 200), (enters_us - 10, 105 + 10), (enters_us, 105), (enters_us + 10, 95),
                           (200, 95)], step_us=0.5)
    if settles:
        assert vref.settle_time(times, values, FINAL, WINDOW) == pytest.approx(enters_us * 1e-6, abs=1e-10)
    else:
        with pytest.raises(VrefError, match="less than the last 20%"):
            vref.settle_time(times, values, FINAL, WINDOW)


def test_trace_that_leaves_the_band_again_gives_the_later_exit():
    times, values = trace([(0, 0), (10, 200), (40, 95), (60, 95), (70, 75), (80, 75), (100, 95), (200, 95)])
    settled = vref.settle_time(times, values, FINAL, WINDOW)
    print(f"settled at {settled * 1e6:.4f} us")
    assert settled == pytest.approx(90e-6, abs=1e-10)


def test_trace_that_stops_before_the_window_ends_fails():
    times, values = trace([(0, 0), (10, 200), (40, 95), (150, 95)])
    with pytest.raises(VrefError, match="not at the window's end"):
        vref.settle_time(times, values, FINAL, WINDOW)


# Ripple

@pytest.mark.parametrize("rise_mv, fall_mv", [(12.0, 5.0), (5.0, 12.0)])
def test_ripple_takes_the_larger_deviation(rise_mv, fall_mv):
    print(f"rise {rise_mv} mV, fall {fall_mv} mV")
    settled = 0.1
    values = [settled, settled + rise_mv * 1e-3, settled, settled - fall_mv * 1e-3, settled]
    rise, fall, ripple = vref.deviation(values, settled)
    assert rise == pytest.approx(rise_mv * 1e-3) and fall == pytest.approx(fall_mv * 1e-3)
    assert ripple == pytest.approx(12e-3)


@pytest.mark.parametrize("peak_mv", [9.99, 10.01])
def test_ripple_either_side_of_its_limit(peak_mv):
    print(f"peak deviation {peak_mv} mV")
    plan = Disturbance()
    table = disturbance_table(plan, VDD, bumps={15.5e-9: -peak_mv * 1e-3, 20.5e-9: 4e-3})
    figures = vref.disturbance_figures(table, VDD, plan, PROBES)
    assert figures["ripple_mv"] == pytest.approx(peak_mv, abs=1e-9)
    assert (figures["ripple_mv"] <= limits()["ripple_mv"]["max"]) == (peak_mv < 10)


# Disturbance tables

PROBES = [*(f"qn_{index}_" for index in range(16)), "domino_lo_n", "domino_hi_n"]


def disturbance_table(plan: Disturbance, vdd: float, settled: float = 0.1, bumps: dict | None = None,
                      stuck: str | None = None, step: float = 0.1e-9) -> dict[str, list[float]]:
    """Levels that follow the plan, on a grid of the given step, with VREF moved only at the given moments."""
    count = round(plan.end / step)
    times = [index * step for index in range(count + 1)]
    table = {"time": times, f"v(xblock.{NET})": [], "v(clk)": [], "v(d)": []}
    for net in PROBES:
        table[f"v(xblock.{net})"] = []
    for moment in times:
        passed = sum(edge <= moment for edge in plan.rising)
        toggled = sum(edge + vref.D_DELAY <= moment for edge in plan.rising)
        data = moment >= vref.D_RISE and toggled % 2 == 0
        flops = passed % 2 == 0
        evaluate = moment % vref.PERIOD >= vref.CLOCK_FALL
        table["v(clk)"].append(0.0 if evaluate else vdd)
        table["v(d)"].append(vdd if data else 0.0)
        for net in PROBES:
            if net.startswith("domino_"):
                level = not (evaluate and not flops)
            else:
                level = flops if net != stuck else True
            table[f"v(xblock.{net})"].append(vdd if level else 0.0)
        offset = next((change for when, change in (bumps or {}).items() if abs(moment - when) < step / 2), 0.0)
        table[f"v(xblock.{NET})"].append(settled + offset)
    return table


def test_disturbance_figures_from_a_planned_table():
    plan = Disturbance()
    table = disturbance_table(plan, VDD, settled=0.1, bumps={10.5e-9: 30e-3, 15.5e-9: -45e-3})
    figures = vref.disturbance_figures(table, VDD, plan, PROBES)
    assert figures == pytest.approx({"ripple_mv": 45.0, "rise_mv": 30.0, "fall_mv": 45.0, "settled_mv": 100.0})


def test_flop_that_does_not_toggle_fails():
    plan = Disturbance()
    table = disturbance_table(plan, VDD, stuck="qn_5_")
    with pytest.raises(VrefError, match=r"v\(xblock.qn_5_\) is 1.200 V at 19 ns, where it should be low"):
        vref.disturbance_figures(table, VDD, plan, PROBES)


def test_gate_that_does_not_evaluate_fails():
    plan = Disturbance()
    table = disturbance_table(plan, VDD)
    table["v(xblock.domino_hi_n)"] = [VDD] * len(table["time"])
    with pytest.raises(VrefError, match=r"domino_hi_n\) is 1.200 V at 19 ns"):
        vref.disturbance_figures(table, VDD, plan, PROBES)


def test_disturbance_run_that_stops_short_fails():
    plan = Disturbance()
    table = disturbance_table(plan, VDD)
    short = {name: values[:300] for name, values in table.items()}
    with pytest.raises(VrefError, match="not from 0 to 4.6e-08 s"):
        vref.disturbance_figures(short, VDD, plan, PROBES)


def test_reading_no_circuit_gives_fails():
    plan = Disturbance()
    table = disturbance_table(plan, VDD, bumps={12e-9: 2.0})
    with pytest.raises(VrefError, match="which no circuit on a 1.2 V supply gives"):
        vref.disturbance_figures(table, VDD, plan, PROBES)


def test_clock_and_data_follow_the_plan():
    plan = Disturbance()
    assert plan.end == pytest.approx(46e-9)
    clock = [float(word) for word in re.findall(r"\S+", plan.clock(1.2)[4:-1])]
    data = [float(word) for word in re.findall(r"\S+", plan.data(1.2)[4:-1])]
    clock_edges = [(clock[index] + clock[index + 2]) / 2 for index in range(2, len(clock) - 2, 4)]
    data_edges = [(data[index] + data[index + 2]) / 2 for index in range(2, len(data) - 2, 4)]
    assert clock_edges == pytest.approx([5e-9, 10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 35e-9, 40e-9, 45e-9])
    assert data_edges == pytest.approx([7.5e-9, 10.3e-9, 20.3e-9, 30.3e-9, 40.3e-9])
    ramp = clock[4] - clock[2]
    assert ramp * 0.6 == pytest.approx(50e-12)
    assert clock[1] == 1.2 and data[1] == 0.0


# Missing or garbled ngspice output

@pytest.mark.parametrize("name, message", [
    ("absent.txt", "wrote no absent.txt"),
    ("empty.txt", "holds no data"),
    ("header_only.txt", "holds no data"),
    ("garbled.txt", "is no number"),
    ("nan.txt", r"v\(xblock.vref\) is nan"),
    ("ragged.txt", "has 2 values for 3 vectors"),
    ("twice.txt", "names a vector twice"),
])
def test_bad_table_fails(name, message):
    print(f"table {name}")
    with pytest.raises(VrefError, match=message):
        vref.read_table(TABLES / name)


def test_operating_point_without_vref_fails():
    with pytest.raises(VrefError, match=r"operating point has no vector v\(xblock.vref\)"):
        vref.power_up_figures({"vdd": [1.2]}, {"time": [0.0, WINDOW], "v(xblock.vref)": [0.0, FINAL]}, VDD, WINDOW)


# Netlist surgery

def small() -> netlist.Subcircuit:
    return netlist.read(netlist.bus_names((FOLDER / "small.spice").read_text()), "central_five")


def coupled_to_vref(cell: netlist.Subcircuit) -> float:
    total = 0.0
    for element in cell.elements:
        parts = vref.capacitor(element) if isinstance(element, str) else None
        if parts and NET in (parts[0].lower(), parts[1].lower()):
            total += parts[2]
    return total


def test_brackets_are_renamed():
    text = netlist.bus_names((FOLDER / "small.spice").read_text())
    assert ".subckt central_five clk d_0_ d_1_ hit_lo_n hit_hi_n VDD VSS" in text
    assert "X0 qn_0_ d_0_ VDD VDD" in text and "[" not in text


@pytest.mark.parametrize("name, message", [
    ("clash.spice", "would join nets: the netlist already has qn_0_"),
    ("slice.spice", "bracket that no renaming reaches"),
])
def test_renaming_that_would_mislead_fails(name, message):
    print(f"netlist {name}")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.bus_names((FOLDER / name).read_text())


def test_routed_nets_come_from_the_verilog():
    nets = vref.routed_nets()
    print(f"{len(nets)} routed nets")
    assert len(nets) == 56
    assert {"clk", "d_0_", "d_15_", "qn_7_", "q_12_", "domino_clk", "hit_lo_n", "hit_hi"} <= nets
    assert not nets & {"vref", "vdd", "vss", "xgate_low_dyn"}


def test_verilog_without_nets_fails():
    with pytest.raises(VrefError, match="declares no net"):
        vref.routed_nets(FOLDER / "no_nets.v")
    with pytest.raises(VrefError, match="no Verilog"):
        vref.routed_nets(FOLDER / "absent.v")


def test_crossing_nets_are_counted():
    found = vref.crossings(small(), vref.routed_nets())
    print(f"crossings {found}")
    assert set(found) == {"d_0_", "qn_0_", "clk"}
    assert found["d_0_"] == pytest.approx(0.75e-15)
    assert sum(found.values()) == pytest.approx(4.25e-15)


def test_held_still_moves_the_coupling_to_vss():
    cell = small()
    held = vref.held_still(cell, vref.routed_nets())
    assert vref.crossings(held, vref.routed_nets()) == {}
    assert coupled_to_vref(held) == pytest.approx(coupled_to_vref(cell)) == pytest.approx(32.35e-15)
    lines = [element for element in held.elements if isinstance(element, str)]
    assert lines == ["Cw1 VDD vref 12f", "Cw2 VSS vref 16f", "Cw3 VSS vref 0.5f", "Cw4 vref VSS 0.25f",
                     "Cw5 VSS vref 1.5f", "Cw6 VSS vref 2f", "Cw7 xgate_low_dyn vref 0.1f", "Cw8 d_1_ qn_0_ 0.3f",
                     "Cw9 xgate_low_dyn VSS 1f"]
    assert [element.nodes for element in held.devices] == [element.nodes for element in cell.devices]


def test_extra_capacitance_is_added_once():
    cell = vref.with_capacitance(small(), 1e-12)
    assert coupled_to_vref(cell) == pytest.approx(32.35e-15 + 1e-12)
    with pytest.raises(VrefError, match="already has an element Cvref_extra"):
        vref.with_capacitance(cell, 1e-12)


def test_garbled_capacitor_fails():
    cell = netlist.read(netlist.bus_names((FOLDER / "garbled_capacitor.spice").read_text()), "central_five")
    with pytest.raises(VrefError, match="can't read the value of the capacitor Cw1"):
        vref.crossings(cell, vref.routed_nets())


def test_flop_masters_are_found_in_the_block():
    if not BLOCK.is_file():
        pytest.fail(f"no extracted block {BLOCK}; run signoff extract signoff/kodyn.toml central_five")
    cell = netlist.read(netlist.bus_names(BLOCK.read_text()), "central_five")
    found = vref.masters(cell, 1.32)
    assert len(found) == 18
    assert found["xlaunch7_m1"] == 1.32 and found["xcapture_m0"] == 0.0
    with pytest.raises(VrefError, match="no flop master node xlaunch0_m0"):
        vref.masters(small(), 1.32)


def test_netlist_without_vref_fails(tmp_path):
    setup = Setup(TYPICAL, VDD, tmp_path, FOLDER / "no_vref.spice", tmp_path / "header.spice")
    with pytest.raises(VrefError, match="has no net vref"):
        vref.block_copy(setup)


def test_missing_netlist_fails(tmp_path):
    setup = Setup(TYPICAL, VDD, tmp_path, FOLDER / "absent.spice", tmp_path / "header.spice")
    with pytest.raises(VrefError, match="no netlist"):
        vref.block_copy(setup)


# The whole command against a stand-in ngspice

STAND_IN = r'''#!{python}
import json, os, re, sys
plan = json.loads(open(os.environ["VREF_PLAN"]).read())
deck = open(sys.argv[-1]).read()
print("Reference value :  1.00000e-09\r", flush=True)
for name, vectors in re.findall(r"^wrdata (\S+)\.txt (.*)$", deck, re.M):
    if name not in plan:
        continue
    table = plan[name]
    columns = ["time" if "time" in table else "vdd"] + vectors.split()
    rows = [" ".join(columns)]
    for index in range(len(table[columns[1]])):
        rows.append(" ".join(f"{{table[column][index]:.10e}}" for column in columns))
    open(name + ".txt", "w").write("\n".join(rows) + "\n")
print(plan.get("log", "No. of Data Rows : 10"))
'''


def power_up_table(points: list[tuple[float, float]]) -> dict[str, list[float]]:
    times, values = trace(points)
    return {"time": times, f"v(xblock.{NET})": values}


def plan(**changes) -> dict:
    found = {
        "disturbance": disturbance_table(Disturbance(), 1.2, settled=FINAL, bumps={10.5e-9: 30e-3, 15.5e-9: -45e-3}),
        "final": {"vdd": [1.2], f"v(xblock.{NET})": [FINAL]},
        "power_up": power_up_table([(0, 0), (10, 195), (45, 105), (50, 95), (200, 95)]),
    }
    return found | changes


def run_command(tmp_path: Path, chosen: dict, monkeypatch, netlist_path: Path = FOLDER / "small.spice"):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(STAND_IN.format(python=sys.executable))
    script.chmod(0o755)
    (tmp_path / "plan.json").write_text(json.dumps(chosen))
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("VREF_PLAN", str(tmp_path / "plan.json"))
    monkeypatch.setattr(vref, "probes", lambda cell: PROBES)
    monkeypatch.setattr(vref, "masters", lambda cell, vdd: {"xlaunch0_m0": vdd})
    return vref.main(["--corner", TYPICAL, "--folder", str(tmp_path / "run"), "--netlist", str(netlist_path)])


def printed(text: str) -> dict[str, float]:
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    code = run_command(tmp_path, plan(), monkeypatch)
    captured = capsys.readouterr()
    print(captured.out)
    figures = printed(captured.out)
    assert code == 0, captured.err
    assert figures == pytest.approx({"crossing_nets": 3, "crossing_coupling_ff": 4.25, "ripple_mv": 45.0,
                                     "rise_mv": 30.0, "fall_mv": 45.0, "settled_mv": 95.0, "final_mv": 95.0,
                                     "settle_us": 45.0})
    assert set(limits()) <= set(figures)


def test_command_that_never_settles_prints_no_settle_figure(tmp_path, monkeypatch, capsys):
    code = run_command(tmp_path, plan(power_up=power_up_table([(0, 0), (10, 240), (200, 140)])), monkeypatch)
    captured = capsys.readouterr()
    assert code == 1
    assert not printed(captured.out)
    assert "at the window's end" in captured.err


@pytest.mark.parametrize("change, message", [
    ({"disturbance": None}, "ngspice wrote no disturbance.txt"),
    ({"final": None}, "ngspice wrote no final.txt"),
    ({"log": "Error: no such vector v(xblock.vref)"}, "ngspice failed in the disturbance run"),
    ({"log": "doAnalyses: TRAN:  Timestep too small; time = 3.2e-09"}, "Timestep too small"),
])
def test_command_with_missing_or_failed_output_fails(tmp_path, monkeypatch, capsys, change, message):
    print(f"stand-in {change}")
    chosen = {name: table for name, table in plan(**change).items() if table is not None}
    code = run_command(tmp_path, chosen, monkeypatch)
    captured = capsys.readouterr()
    assert code == 1 and not printed(captured.out)
    assert re.search(message, captured.err), captured.err


def test_command_on_a_netlist_without_vref_fails(tmp_path, monkeypatch, capsys):
    code = run_command(tmp_path, plan(), monkeypatch, FOLDER / "no_vref.spice")
    captured = capsys.readouterr()
    assert code == 1 and "has no net vref" in captured.err


def test_study_options_are_refused_under_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FOLDER / "small.spice"))
    assert vref.main(["--held-still"]) == 1
    assert "outside signoff only" in capsys.readouterr().err


# Second simulation: the crossings against the same block held still

def ripple(folder: Path, held: bool) -> dict[str, float]:
    if not BLOCK.is_file():
        pytest.fail(f"no extracted block {BLOCK}; run signoff extract signoff/kodyn.toml central_five")
    corner = corners.pick([FAST])[0]
    setup = Setup(corner.name, corner.vdd, folder, BLOCK, vref.own_header(corner, folder), held=held,
                  runs=("disturbance",), edges=2)
    return vref.simulate(setup, report=print).figures


def test_crossings_move_vref_more_than_the_block_held_still(tmp_path):
    """Extracted block at ff, two rising edges. Holding the crossing nets still must cut the ripple."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {held: pool.submit(ripple, tmp_path / ("held" if held else "built"), held) for held in (False, True)}
        built, held = runs[False].result(), runs[True].result()
    print(f"ripple as built {built['ripple_mv']:.2f} mV (rise {built['rise_mv']:.2f}, fall {built['fall_mv']:.2f}), "
          f"held still {held['ripple_mv']:.2f} mV (rise {held['rise_mv']:.2f}, fall {held['fall_mv']:.2f})")
    assert built["crossing_nets"] > 0 and held["crossing_nets"] == built["crossing_nets"]
    assert held["settled_mv"] == pytest.approx(built["settled_mv"], abs=1.0)
    assert held["ripple_mv"] < built["ripple_mv"]
