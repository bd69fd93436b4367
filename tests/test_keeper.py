"""Keeper bench tests."""

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kodyn.benches import keeper, netlist
from kodyn.benches.keeper import CLOCK_STEPS, SWITCH_STEPS, VECTORS, KeeperError, Setup
from kodyn.benches.netlist import NetlistError
from kodyn.characterise import corners

FOLDER = CASES / "keeper"
TABLES = FOLDER / "tables"
INPUTS = [f"A{number}" for number in range(8)]
VDD = 1.2
TYPICAL = "typ_1p20V_25C"

# A settled point of the intact schematic at typ, near enough for synthetic tables
SETTLED = {
    "hold": {"v(y)": 1.2, "v(dyn)": 0.018, "v(dynb)": 1.2, "v(a)": 1.167, "v(vref)": 0.108,
             "i(vm2)": 1e-12, "i(vmk1)": 1e-12, "i(vm1)": 4e-12},
    "keeper": {"v(y)": 1.2, "v(dyn)": 0.6, "v(dynb)": 1.07, "v(a)": 1.167, "v(vref)": 0.108,
               "i(vm2)": 6e-11, "i(vmk1)": 4.8e-10, "i(vm1)": 4e-12},
    "leg": {"v(y)": 1.2, "v(dyn)": 0.6, "v(dynb)": 1.07, "v(a)": 0.634, "v(vref)": 0.108,
            "i(vm2)": 1.09e-5, "i(vmk1)": 4.8e-10, "i(vm1)": 1.75e-6},
    "clamp": {"v(y)": 0.0, "v(dyn)": 1.2, "v(dynb)": 0.0, "v(a)": 0.634, "v(vref)": 0.108,
              "i(vm2)": 1e-9, "i(vmk1)": 1e-12, "i(vm1)": 1.75e-6},
}


def limits() -> dict[str, dict]:
    rows = tomllib.loads((ROOT / "signoff" / "kodyn.limits.toml").read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("keeper.ccd8_")}


def printed(results) -> dict[str, float]:
    """The figures as signoff reads them from the bench's output."""
    found = {}
    for line in results.lines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        found[match[1]] = float(match[2])
    return found


def clock_table(last: dict[str, float], points: int = CLOCK_STEPS + 1, vdd: float = VDD) -> dict[str, list[float]]:
    """A clock sweep from 0 to VDD that ends at the given point."""
    step = vdd / CLOCK_STEPS
    table = {"v(clk)": [step * index for index in range(points)]}
    for name in VECTORS:
        table[name] = [last[name]] * points
    return table


def inverter_table(switch: float, gain: float = 10.0, vdd: float = VDD) -> dict[str, list[float]]:
    """An inverter curve that is straight through its switching point, where it meets the input."""
    given = [vdd * index / SWITCH_STEPS for index in range(SWITCH_STEPS + 1)]
    output = [min(vdd, max(0.0, switch - gain * (value - switch))) for value in given]
    table = {"v(dyn)": given, "v(dynb)": output}
    for name in VECTORS:
        table.setdefault(name, [0.0] * len(given))
    return table


def tables(**changes) -> dict[str, dict[str, list[float]]]:
    """Synthetic tables for every condition; changes maps a label to the values that differ from SETTLED."""
    found = {}
    for condition in keeper.conditions(INPUTS):
        if condition.label == "switch":
            found["switch"] = inverter_table(changes.get("switch", 0.527 * VDD))
            continue
        kind = "keeper" if condition.label.startswith("keeper") else re.sub(r"\d+$", "", condition.label)
        found[condition.label] = clock_table(SETTLED[kind] | changes.get(condition.label, {}))
    return found


# Figures just past each limit

@pytest.mark.parametrize("ratio", [0.899, 0.901])
def test_hold_either_side_of_its_limit(ratio):
    print(f"hold at {ratio} VDD")
    figures = printed(keeper.figures(tables(hold={"v(y)": ratio * VDD}), VDD, INPUTS))
    assert figures["ccd8_hold_y_over_vdd"] == pytest.approx(ratio, abs=1e-9)
    assert (figures["ccd8_hold_y_over_vdd"] >= limits()["ccd8_hold_y_over_vdd"]["min"]) == (ratio > 0.9)


@pytest.mark.parametrize("ratio", [1.99, 2.01])
def test_keeper_margin_either_side_of_its_limit(ratio):
    print(f"keeper margin {ratio}")
    mirror = 6e-11
    changed = {"i(vmk1)": ratio * mirror, "i(vm2)": mirror}
    figures = printed(keeper.figures(tables(keeper_inverter=changed, keeper_forced=changed), VDD, INPUTS))
    assert figures["ccd8_keeper_over_mirror"] == pytest.approx(ratio, rel=1e-9)
    assert (figures["ccd8_keeper_over_mirror"] >= limits()["ccd8_keeper_over_mirror"]["min"]) == (ratio > 2)


@pytest.mark.parametrize("ratio", [9.99, 10.01])
def test_leg_margin_either_side_of_its_limit(ratio):
    print(f"leg margin {ratio}")
    keeper_current = 4.8e-10
    changed = {f"leg{number}": {"i(vm2)": ratio * keeper_current, "i(vmk1)": keeper_current} for number in range(8)}
    figures = printed(keeper.figures(tables(**changed), VDD, INPUTS))
    assert figures["ccd8_mirror_over_keeper"] == pytest.approx(ratio, rel=1e-9)
    assert (figures["ccd8_mirror_over_keeper"] >= limits()["ccd8_mirror_over_keeper"]["min"]) == (ratio > 10)


@pytest.mark.parametrize("swing", [0.499, 0.501])
def test_clamp_either_side_of_its_limit(swing):
    print(f"first-stage swing {swing} VDD")
    changed = {f"clamp{number}": {"v(a)": (1 - swing) * VDD} for number in range(8)}
    figures = printed(keeper.figures(tables(**changed), VDD, INPUTS))
    assert figures["ccd8_stage1_swing_over_vdd"] == pytest.approx(swing, abs=1e-9)
    assert (figures["ccd8_stage1_swing_over_vdd"] <= limits()["ccd8_stage1_swing_over_vdd"]["max"]) == (swing < 0.5)


@pytest.mark.parametrize("share", [0.499, 0.501])
def test_switch_either_side_of_its_limit(share):
    print(f"switching point {share} VDD")
    figures = printed(keeper.figures(tables(switch=share * VDD), VDD, INPUTS))
    assert figures["ccd8_switch_over_vdd"] == pytest.approx(share, abs=1e-9)
    assert (figures["ccd8_switch_over_vdd"] >= limits()["ccd8_switch_over_vdd"]["min"]) == (share > 0.5)


def test_every_row_figure_is_printed():
    figures = printed(keeper.figures(tables(), VDD, INPUTS))
    assert set(limits()) <= set(figures)


# Worse of two readings, in both orders

@pytest.mark.parametrize("inverter, forced, worse", [(3.0, 5.0, "DYNB from the first inverter"),
                                                     (5.0, 3.0, "Mk1's gate forced to VDD")])
def test_keeper_margin_takes_the_worse_reading(inverter, forced, worse):
    print(f"keeper readings {inverter} and {forced}")
    mirror = 6e-11
    results = keeper.figures(tables(keeper_inverter={"i(vmk1)": inverter * mirror, "i(vm2)": mirror},
                                    keeper_forced={"i(vmk1)": forced * mirror, "i(vm2)": mirror}), VDD, INPUTS)
    assert printed(results)["ccd8_keeper_over_mirror"] == pytest.approx(3.0)
    assert any(worse in note for note in results.notes)


@pytest.mark.parametrize("weak", [0, 7])
def test_leg_margin_takes_the_weakest_input(weak):
    print(f"weakest leg A{weak}")
    strong = 7 - weak
    changed = {f"leg{weak}": {"i(vm2)": 20 * 4.8e-10}, f"leg{strong}": {"i(vm2)": 40 * 4.8e-10}}
    results = keeper.figures(tables(**changed), VDD, INPUTS)
    figures = printed(results)
    assert figures["ccd8_mirror_over_keeper"] == pytest.approx(20)
    assert figures[f"ccd8_leg_a{strong}_mirror_over_keeper"] == pytest.approx(40)
    assert any(f"least with A{weak} low" in note for note in results.notes)


@pytest.mark.parametrize("wide", [0, 7])
def test_clamp_takes_the_widest_swing(wide):
    print(f"widest swing A{wide}")
    narrow = 7 - wide
    results = keeper.figures(tables(**{f"clamp{wide}": {"v(a)": 0.4 * VDD}, f"clamp{narrow}": {"v(a)": 0.45 * VDD}}),
                             VDD, INPUTS)
    figures = printed(results)
    assert figures["ccd8_stage1_swing_over_vdd"] == pytest.approx(0.6)
    assert figures[f"ccd8_clamp_a{narrow}_swing_over_vdd"] == pytest.approx(0.55)
    assert any(f"greatest with A{wide} low" in note for note in results.notes)


# Sweeps that stop short and outputs that are missing or garbled

def test_clock_sweep_that_stops_short_fails():
    short = tables()
    short["hold"] = clock_table(SETTLED["hold"], points=CLOCK_STEPS - 1)
    with pytest.raises(KeeperError, match="119 of 121 points"):
        keeper.figures(short, VDD, INPUTS)


def test_clock_sweep_that_ends_below_vdd_fails():
    low = tables()
    low["clamp3"]["v(clk)"] = [value * 0.9 for value in low["clamp3"]["v(clk)"]]
    with pytest.raises(KeeperError, match="not from 0 to 1.2 V"):
        keeper.figures(low, VDD, INPUTS)


def test_inverter_sweep_that_stops_short_fails():
    short = tables()
    short["switch"] = {name: values[:60] for name, values in short["switch"].items()}
    with pytest.raises(KeeperError, match="inverter sweep has 60 of 121 points"):
        keeper.figures(short, VDD, INPUTS)


def test_missing_condition_fails():
    missing = tables()
    del missing["leg4"]
    with pytest.raises(KeeperError, match="no table for condition leg4"):
        keeper.figures(missing, VDD, INPUTS)


def test_missing_vector_fails():
    missing = tables()
    del missing["keeper_forced"]["i(vmk1)"]
    with pytest.raises(KeeperError, match=r"no vector i\(vmk1\)"):
        keeper.figures(missing, VDD, INPUTS)


@pytest.mark.parametrize("label, name, value, message", [
    ("keeper_inverter", "i(vm2)", 0.0, "M2 current"),
    ("keeper_forced", "i(vmk1)", -1e-12, "keeper current"),
    ("leg2", "i(vm1)", 1.0, "M1 current"),
    ("hold", "v(y)", 2.0, "Y with every input high"),
    ("clamp5", "v(a)", -0.2, "A with A5 low"),
])
def test_value_outside_its_range_fails(label, name, value, message):
    print(f"{label} {name} at {value}")
    odd = tables(**{label: {name: value}})
    with pytest.raises(KeeperError, match=message):
        keeper.figures(odd, VDD, INPUTS)


def test_inverter_stuck_high_fails():
    flat = tables()
    flat["switch"]["v(dynb)"] = [VDD] * (SWITCH_STEPS + 1)
    with pytest.raises(KeeperError, match="does not switch inside the sweep"):
        keeper.figures(flat, VDD, INPUTS)


def test_inverter_that_meets_its_input_three_times_fails():
    wavy = tables()
    curve = wavy["switch"]["v(dynb)"]
    given = wavy["switch"]["v(dyn)"]
    wavy["switch"]["v(dynb)"] = [0.2 * VDD if 0.3 * VDD < value < 0.4 * VDD else output
                                 for value, output in zip(given, curve)]
    with pytest.raises(KeeperError, match="3 times"):
        keeper.figures(wavy, VDD, INPUTS)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "wrote no absent.txt"),
    ("empty.txt", "holds no data"),
    ("header_only.txt", "holds no data"),
    ("garbled.txt", "is no number"),
    ("nan.txt", "v\\(y\\) is nan"),
    ("ragged.txt", "has 2 values for 3 vectors"),
])
def test_bad_table_fails(name, message):
    print(f"table {name}")
    with pytest.raises(KeeperError, match=message):
        keeper.read_table(TABLES / name)


def log(*parts: str) -> str:
    """An ngspice log with a mark before each condition's part."""
    chosen = keeper.conditions(INPUTS)
    texts = dict(zip([condition.label for condition in chosen], parts))
    lines = []
    for condition in chosen:
        lines += [f"{keeper.MARK} {condition.label}", texts.get(condition.label, "No. of Data Rows : 121")]
    return "\n".join(lines + [f"{keeper.MARK} end", "ngspice-45 done"]) + "\n"


def test_clean_log_passes():
    assert keeper.check_log(log(), keeper.conditions(INPUTS)) == []


@pytest.mark.parametrize("position, text, message", [
    (4, "Error: no such vector v(dynb)", "failed in condition leg1"),
    (0, "Note: Transient op started\nNote: Transient op finished successfully", "transient fallback"),
    (0, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed", "other stable state"),
])
def test_bad_log_fails(position, text, message):
    print(f"log with {text.splitlines()[0]}")
    parts = ["No. of Data Rows : 121"] * 20
    parts[position] = text
    with pytest.raises(KeeperError, match=message):
        keeper.check_log(log(*parts), keeper.conditions(INPUTS))


def test_stepping_off_the_bistable_condition_is_noted():
    parts = ["No. of Data Rows : 121"] * 20
    parts[12] = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed"
    notes = keeper.check_log(log(*parts), keeper.conditions(INPUTS))
    assert notes == ["condition clamp1 needed source stepping at 1 point"]


def test_log_cut_short_fails():
    text = log()
    text = text[:text.index(f"{keeper.MARK} clamp4")]
    with pytest.raises(KeeperError, match="never reached condition clamp4"):
        keeper.check_log(text, keeper.conditions(INPUTS))


# The whole command against a stand-in ngspice

STAND_IN = r'''#!{python}
import json, os, re, sys
plan = json.loads(open(os.environ["KEEPER_PLAN"]).read())
deck = open(sys.argv[-1]).read()
for label, names in re.findall(r"^wrdata (\S+)\.txt (.*)$", deck, re.M):
    print("keeper circuit " + label, flush=True)
    table = plan[label]
    columns = ["v-sweep"] + names.split()
    rows = [" ".join(columns)]
    first = names.split()[0]
    for index in range(len(table[first])):
        rows.append(" ".join(f"{{table[name][index]:.8e}}" for name in [first] + names.split()))
    open(label + ".txt", "w").write("\n".join(rows) + "\n")
print("keeper circuit end")
'''


def stand_in(tmp_path: Path, plan: dict, monkeypatch) -> None:
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(STAND_IN.format(python=sys.executable))
    script.chmod(0o755)
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("KEEPER_PLAN", str(tmp_path / "plan.json"))


def test_command_prints_figures_from_full_sweeps(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, tables(), monkeypatch)
    code = keeper.main(["--corner", TYPICAL, "--folder", str(tmp_path / "run"),
                        "--netlist", str(FOLDER / "extracted.spice")])
    output = capsys.readouterr().out
    assert code == 0
    assert "ccd8_hold_y_over_vdd = 1" in output


def test_command_that_never_reaches_the_hold_state_prints_no_figure(tmp_path, monkeypatch, capsys):
    plan = tables()
    plan["hold"] = clock_table(SETTLED["hold"], points=80)
    stand_in(tmp_path, plan, monkeypatch)
    code = keeper.main(["--corner", TYPICAL, "--folder", str(tmp_path / "run"),
                        "--netlist", str(FOLDER / "extracted.spice")])
    captured = capsys.readouterr()
    assert code != 0
    assert " = " not in captured.out
    assert "80 of 121 points" in captured.err


# Netlist surgery

def cell(name: str):
    return netlist.read((FOLDER / name).read_text(), "CCDOR8")


def test_roles_in_an_extracted_netlist():
    roles = keeper.find_roles(cell("extracted.spice"))
    assert [found.name for found in roles.m2] == ["X11", "X12"]
    assert [found.name for found in roles.keeper] == ["X14"]
    assert [found.name for found in roles.m1] == ["X0"]
    assert sorted(found.name for found in roles.inverter) == ["X16", "X17", "X18"]
    assert roles.dynb == "DYNB" and not roles.m1_cut
    assert sum(found.width for found in roles.m2) == pytest.approx(1.2)
    assert roles.ratio() == pytest.approx(4.8)


def test_bench_copy_taps_every_finger():
    found = cell("extracted.spice")
    roles = keeper.find_roles(found)
    copy, extra = keeper.bench_copy(found, roles)
    devices = {device.name: device for device in copy.devices}
    assert devices["X11"].nodes == ["keeper_m2", "A", "VDD", "VDD"]
    assert devices["X12"].nodes == ["VDD", "A", "keeper_m2", "VDD"]
    assert devices["X14"].nodes == ["K", "keeper_gate", "keeper_mk1", "VSS"]
    assert devices["X0"].nodes == ["keeper_m1", "A", "VDD", "VDD"]
    assert extra == ["A", "DYN", "DYNB", "keeper_m2", "keeper_mk1", "keeper_gate", "keeper_m1"]

    # Leave the source netlist's devices as they were
    assert found.devices[11].nodes == ["DYN", "A", "VDD", "VDD"]
    text = copy.text("keeper_ccdor8", extra)
    assert text.splitlines()[0].endswith("VDD VSS A DYN DYNB keeper_m2 keeper_mk1 keeper_gate keeper_m1")
    assert "Cw3 DYN VSS 1.8e-16" in text


def test_cut_m1_is_found_by_its_loose_gate():
    roles = keeper.find_roles(cell("m1_cut.spice"))
    assert roles.m1_cut and roles.m1_gate == "a_n40_172#"
    assert [found.name for found in roles.m1] == ["X0"]


@pytest.mark.parametrize("name, message", [
    ("no_keeper.spice", "no nMOS from DYN to K"),
    ("ambiguous_keeper.spice", "keeper switch is ambiguous"),
    ("no_m1.spice", "no pMOS from VDD to A"),
    ("two_inverters.spice", "inverter on DYN is ambiguous"),
])
def test_netlist_without_a_clear_device_fails(name, message):
    print(f"netlist {name}")
    with pytest.raises(NetlistError, match=message):
        keeper.find_roles(cell(name))


def test_schematic_is_written_for_ngspice():
    text = netlist.for_ngspice((ROOT / "cells" / "CCDOR8" / "CCDOR8.cdl").read_text())
    subcircuit = netlist.read(text, "CCDOR8")
    assert len(subcircuit.devices) == 23
    assert re.search(r"^XM2 DYN A VDD VDD sg13_lv_pmos w=1.2u l=0.13u", text, re.M)
    assert not re.search(r"^M", text, re.M)


def test_nested_netlist_fails():
    text = ".subckt CCDOR8 A Y VDD VSS\n.subckt INNER A\n.ends INNER\n.ends CCDOR8\n"
    with pytest.raises(NetlistError, match="flat netlist"):
        netlist.read(text, "CCDOR8")


# Simulations

def run_bench(folder: Path, corner_name: str, sources: list[Path] | None = None):
    corner = corners.pick([corner_name])[0]
    sources = sources or keeper.schematic_sources(folder)
    setup = Setup(corner.name, corner.vdd, folder, sources, keeper.own_header(corner, folder))
    return keeper.simulate(setup, report=print)


@pytest.fixture(scope="module")
def typical_schematic(tmp_path_factory):
    return printed(run_bench(tmp_path_factory.mktemp("schematic"), TYPICAL))


def lone_diode(folder: Path, currents: list[float]) -> list[float]:
    """V(A) of a lone pMOS diode of M1's size at each current, in a deck written apart from the bench."""
    kit = corners.kit_root() / "libs.tech" / "ngspice"
    osdi = "\n".join(f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    lines = ["* lone M1 diode", f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".temp 25", f"vdd vdd 0 {VDD}"]
    for index, amperes in enumerate(currents):
        lines += [f"x{index} a{index} a{index} vdd vdd sg13_lv_pmos w=0.25u l=0.13u",
                  f"i{index} a{index} 0 {amperes:.8e}"]
    lines += [".control", "op", *(f"print v(a{index})" for index in range(len(currents))), ".endc", ".end"]
    (folder / "diode.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "diode.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = dict(re.findall(r"^v\(a(\d+)\) = (\S+)", done.stdout, re.M))
    assert len(found) == len(currents), done.stdout[-2000:]
    return [float(found[str(index)]) for index in range(len(currents))]


def test_first_stage_swing_matches_a_lone_diode(typical_schematic, tmp_path):
    """Schematic at typ. The lone diode carries the M1 current that the bench read with A0 low.

    The tolerance is 2 mV on V(A), since both runs solve the same device at the same current. Twice or half
    the current moves a lone diode by more than 20 mV, so a leg current read wrong by a factor of 2 fails.
    """
    current = typical_schematic["ccd8_clamp_a0_m1_current_ua"] * 1e-6
    alone, double, half = lone_diode(tmp_path, [current, 2 * current, current / 2])
    bench = typical_schematic["ccd8_clamp_a0_a_mv"] * 1e-3
    print(f"V(A) bench {bench:.4f} V, lone diode {alone:.4f} V at {current * 1e6:.3f} uA")
    assert abs(bench - alone) < 2e-3
    assert abs(double - alone) > 20e-3 and abs(half - alone) > 20e-3
    assert typical_schematic["ccd8_stage1_swing_over_vdd"] == pytest.approx((VDD - alone) / VDD, abs=2e-3 / VDD)


def test_mirror_current_matches_hand_calculation(typical_schematic):
    """M2 against M = 4.8 times M1, with A0 low and DYN at VDD/2 (schematic at typ).

    The hand calculation leaves out M1's narrow-width effect and M2's larger drain voltage. A lone-device run
    put them at +27% and +2% at typ, so the ratio must lie within a factor of 1.45 either way of M. A current
    read wrong by a factor of 2 falls outside.
    """
    mirror = typical_schematic["ccd8_leg_a0_m2_current_ua"]
    diode = typical_schematic["ccd8_leg_a0_m1_current_ua"]
    ratio = typical_schematic["ccd8_mirror_ratio"]
    print(f"M2 {mirror:.3f} uA, M1 {diode:.3f} uA, M {ratio:g}")
    assert ratio == pytest.approx(4.8)
    assert 1 / 1.45 < mirror / (ratio * diode) < 1.45


def test_extracted_netlist_with_fingers_runs(tmp_path):
    results = printed(run_bench(tmp_path, TYPICAL, [FOLDER / "extracted.spice"]))
    for name in limits():
        assert math.isfinite(results[name]), name
    assert results["ccd8_mirror_ratio"] == pytest.approx(4.8)
    assert results["ccd8_hold_y_over_vdd"] > 0.9


def test_cut_m1_still_gives_the_clamp_figure(tmp_path):
    """M1's gate floats on gate leakage; the swing must come out, and above the row's limit."""
    results = printed(run_bench(tmp_path, "sf_1p20V_125C", [FOLDER / "m1_cut.spice"]))
    print(f"first-stage swing with M1 cut {results['ccd8_stage1_swing_over_vdd']:.3f} VDD")
    assert results["ccd8_stage1_swing_over_vdd"] > 0.55
