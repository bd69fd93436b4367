"""Characteriser against hand calculations and a second simulation."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kodyn.characterise import cell as cells
from kodyn.characterise import corners, liberty
from kodyn.characterise.corners import CornerError
from kodyn.characterise.logic import Function
from kodyn.characterise.run import CharacteriseError, prepare, simulate

RC_CASES = CASES / "characterise"
RESISTANCE = 10e3
TYPICAL = corners.LIBERTY[0]


def rc_cell(tmp_path: Path, window_ns: float | None = None, extracted: Path = RC_CASES / "extracted"):
    """The RC test cell, with its settle window changed where asked."""
    folder = tmp_path / "cells"
    shutil.copytree(RC_CASES / "cells", folder)
    if window_ns is not None:
        settings = folder / "RC" / "RC.toml"
        settings.write_text(settings.read_text().replace("window_ns = 8.0", f"window_ns = {window_ns}"))
    return cells.load("RC", folder, extracted, RC_CASES / "lef")


def characterise(cell, tmp_path: Path):
    corner = corners.pick([TYPICAL])[0]
    return simulate(prepare(cell, corner, tmp_path / "work"), report=lambda text: None), corner


def ramp_response(slew_ns: float, load_pf: float, share: float) -> float | None:
    """Time after the ramp starts at which an RC output reaches a share of the swing, in ns.

    A straight ramp of full length T into R and C leaves v/V = 1 - (tau/T)(e^(T/tau) - 1) e^(-t/tau)
    once the ramp has ended, so t = tau ln((tau/T)(e^(T/tau) - 1) / (1 - share)). Crossings during
    the ramp give None.
    """
    tau = RESISTANCE * load_pf * 1e-12 * 1e9
    full = slew_ns / 0.6
    time = tau * math.log((tau / full) * math.expm1(full / tau) / (1 - share))
    return time if time > full else None


def test_rc_delay_and_slew_match_hand_calculation(tmp_path):
    result, _ = characterise(rc_cell(tmp_path), tmp_path)
    arc = result.arcs[0]
    assert arc.sense == "positive_unate"

    # Compare every point where the closed form holds
    delays = slews = 0
    for slew_number, slew in enumerate(arc.slews):
        for load_number, load in enumerate(arc.loads):
            middle = ramp_response(slew, load, 0.5)
            if middle is not None:
                for table in ("cell_rise", "cell_fall"):
                    value = arc.tables[table][slew_number][load_number]
                    assert value == pytest.approx(middle - slew / 1.2, rel=0.01), table
                delays += 1
            low, high = ramp_response(slew, load, 0.2), ramp_response(slew, load, 0.8)
            if low is not None:
                for table in ("rise_transition", "fall_transition"):
                    assert arc.tables[table][slew_number][load_number] == pytest.approx(high - low, rel=0.01), table
                slews += 1
    assert delays >= 3 and slews >= 2


def test_rc_pin_capacitance_is_the_load(tmp_path):
    result, _ = characterise(rc_cell(tmp_path), tmp_path)
    pin = result.inputs[0]
    assert pin.rise_capacitance == pytest.approx(0.01, rel=0.01)
    assert pin.fall_capacitance == pytest.approx(0.01, rel=0.01)


# The 0.1 pF load reaches 90% of the swing 2.26 ns after its 0.333 ns ramp ends
@pytest.mark.parametrize("window_ns", [0.5, 2.2])
def test_rc_window_too_short_fails(tmp_path, window_ns):
    with pytest.raises(CharacteriseError, match="expected|no value"):
        characterise(rc_cell(tmp_path, window_ns), tmp_path)


def test_rc_window_just_long_enough_passes(tmp_path):
    result, _ = characterise(rc_cell(tmp_path, 2.33), tmp_path)
    assert result.arcs[0].tables["cell_rise"][1][1] > 0


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise(rc_cell(tmp_path, extracted=RC_CASES / "garbled"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no extracted netlist"):
        rc_cell(tmp_path, extracted=tmp_path / "nowhere")


def test_missing_models_fail(tmp_path, monkeypatch):
    cell = rc_cell(tmp_path)
    corner = corners.pick([TYPICAL])[0]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CornerError, match="no kit"):
        prepare(cell, corner, tmp_path / "work")


# Second simulation of one INV_X4 point, in a deck written apart from the characteriser

SLEW_INDEX = 0
LOAD_INDEX = 4


def second_simulation(folder: Path, vdd: float, slew_ns: float, load_pf: float) -> dict[str, float]:
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = "\n".join(f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    full = slew_ns / 0.6
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    deck = f"""* INV_X4 second simulation
.lib {kit}/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{ROOT}/build/extracted/INV_X4.spice"
xinv a y vdd vss INV_X4
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 1n 0 {1 + full}n {vdd} 5n {vdd} {5 + full}n 0)
cy y 0 {load_pf}p
.option method=gear reltol=1e-4
.tran 0.5p 9n 0 0.5p
.meas tran fall_delay trig v(a) val={middle} rise=1 targ v(y) val={middle} fall=1
.meas tran rise_delay trig v(a) val={middle} fall=1 targ v(y) val={middle} rise=1
.meas tran fall_slew trig v(y) val={high} fall=1 targ v(y) val={low} fall=1
.meas tran rise_slew trig v(y) val={low} rise=1 targ v(y) val={high} rise=1
.end
"""
    (folder / "second.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("fall_delay", "rise_delay", "fall_slew", "rise_slew"):
            found[words[0]] = float(words[2]) * 1e9
    assert len(found) == 4, done.stdout[-2000:]
    return found


def test_inverter_point_matches_second_simulation(tmp_path):
    path = ROOT / "build" / "lib" / f"kodyn_{TYPICAL}.lib"
    library = liberty.read(path)
    tables = {name: liberty.timing_table(library, "INV_X4", "Y", "A", name)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    slew = tables["cell_rise"].slews[SLEW_INDEX]
    load = tables["cell_rise"].loads[LOAD_INDEX]
    vdd = corners.pick([TYPICAL])[0].vdd
    second = second_simulation(tmp_path, vdd, slew, load)
    pairs = {"cell_rise": "rise_delay", "cell_fall": "fall_delay",
             "rise_transition": "rise_slew", "fall_transition": "fall_slew"}

    # Rise and fall differ by far more than the tolerance, so a swap would fail
    tolerance = 0.02
    rise, fall = tables["cell_rise"].values[SLEW_INDEX][LOAD_INDEX], tables["cell_fall"].values[SLEW_INDEX][LOAD_INDEX]
    assert abs(rise - fall) / max(rise, fall) > 5 * tolerance
    for table, measured in pairs.items():
        assert tables[table].values[SLEW_INDEX][LOAD_INDEX] == pytest.approx(second[measured], rel=tolerance), table


def test_non_unate_cell_stops_the_run(tmp_path):
    described = cells.Cell("XOR", "combinational", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], ["Y"],
                           tmp_path / "XOR.spice", 1.0, {"Y": Function("A ^ B")}, [0.05, 0.2], [0.01, 0.1], 1.0)
    with pytest.raises(CharacteriseError, match="not unate"):
        prepare(described, corners.pick([TYPICAL])[0], tmp_path / "work")


# Command line with the test-case folders

def command(tmp_path: Path, cells: Path) -> subprocess.CompletedProcess:
    arguments = [sys.executable, "-m", "kodyn.characterise", "RC", "--corners", TYPICAL, "--jobs", "1",
                 "--cells", str(cells), "--extracted", str(RC_CASES / "extracted"), "--lef", str(RC_CASES / "lef"),
                 "--output", str(tmp_path / "lib"), "--work", str(tmp_path / "work")]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(arguments, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)


def test_command_reads_the_given_folders(tmp_path):
    done = command(tmp_path, RC_CASES / "cells")
    assert done.returncode == 0, done.stderr
    assert "cell (RC)" in (tmp_path / "lib" / f"kodyn_{TYPICAL}.lib").read_text()


def test_command_with_a_folder_that_lacks_the_cell_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    done = command(tmp_path, tmp_path / "empty")
    assert done.returncode == 1
    assert "RC" in done.stderr
