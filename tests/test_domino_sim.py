"""CCDOR8 Liberty against a second simulation."""

import os
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from kodyn.characterise import corners, domino, liberty

TYPICAL = corners.LIBERTY[0]
INPUTS = [f"A{bit}" for bit in range(8)]
SLEW_INDEX = 2
LOAD_INDEX = 0
SETUP_PIN = "A3"
SETUP_SLEW_NS = 0.15
SETUP_LOAD_PF = 0.001


def library() -> liberty.Group:
    return liberty.read(ROOT / "build" / "lib" / f"kodyn_{TYPICAL}.lib")


def run(folder: Path, title: str, body: list[str], measures: list[str]) -> dict[str, float]:
    """Run one deck with several CCDOR8 copies, each with its own CCDREF, and read its measures."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = "\n".join(f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    deck = [
        f"* {title}",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f'.include "{ROOT}/build/extracted/CCDOR8.spice"',
        f'.include "{ROOT}/build/extracted/CCDREF.spice"',
        "vss vss 0 0",
        *body,
        ".option method=gear reltol=1e-4",
        *measures,
        ".end",
    ]
    (folder / "second.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith("m_"):
            found[words[0]] = float(words[2])
    assert len(found) == len(measures) - 1, done.stdout[-3000:]
    return found


def copy(name: str, levels: dict[str, str], clock: str, load_pf: float) -> list[str]:
    """One gate and its own replica, supplies and load; inputs are high unless levels say otherwise."""
    nets = " ".join(f"{name}_{pin.lower()}" for pin in INPUTS)
    lines = [
        f"x{name} {nets} {clock} {name}_vref {name}_y {name}_vdd vss CCDOR8",
        f"xref{name} {name}_vref {name}_refvdd vss CCDREF",
        f"v{name} {name}_vdd 0 1.2",
        f"v{name}ref {name}_refvdd 0 1.2",
        f"c{name} {name}_y 0 {load_pf}p",
    ]
    lines += [f"v{name}{pin.lower()} {name}_{pin.lower()} 0 {levels.get(pin, '1.2')}" for pin in INPUTS]
    return lines


# Clock to Y, every one-input-low state and all inputs low side by side

def test_clock_point_matches_second_simulation(tmp_path):
    found = library()
    tables = {name: liberty.timing_table(found, "CCDOR8", "Y", "CLK", name) for name in ("cell_rise", "cell_fall")}
    slew = tables["cell_fall"].slews[SLEW_INDEX]
    load = tables["cell_fall"].loads[LOAD_INDEX]
    full = slew / 0.6
    states = {pin: {pin: "0"} for pin in INPUTS}
    states["all"] = {pin: "0" for pin in INPUTS}
    body = [f"vclk clk 0 pwl(0 0 0.5n 0 {0.5 + full}n 1.2 4n 1.2 {4 + full}n 0)"]
    measures = [".tran 5p 8n"]
    for name, levels in states.items():
        tag = name.lower()
        body += copy(tag, levels, "clk", load)
        measures += [
            f".meas tran m_fall_{tag} trig v(clk) val=0.6 rise=1 targ v({tag}_y) val=0.6 fall=1",
            f".meas tran m_rise_{tag} trig v(clk) val=0.6 fall=1 targ v({tag}_y) val=0.6 rise=1",
        ]
    second = run(tmp_path, "CCDOR8 clock to Y, second simulation", body, measures)
    slowest = {way: max(value for key, value in second.items() if key.startswith(f"m_{way}_")) * 1e9
               for way in ("rise", "fall")}

    # The two edges differ by far more than the tolerance, so a swap would fail
    rise = tables["cell_rise"].values[SLEW_INDEX][LOAD_INDEX]
    fall = tables["cell_fall"].values[SLEW_INDEX][LOAD_INDEX]
    assert abs(rise - fall) / max(rise, fall) > 0.2
    assert rise == pytest.approx(slowest["rise"], rel=0.02, abs=0.002)
    assert fall == pytest.approx(slowest["fall"], rel=0.02, abs=0.002)


# Input setup, on time and 30% late, through the evaluate phase that the figure is taken over

def test_setup_on_time_works_and_late_fails(tmp_path):
    group = library().one("cell", "CCDOR8").one("pin", SETUP_PIN)
    (timing,) = [timing for timing in group.find("timing") if timing.attributes.get("timing_type") == "setup_rising"]
    setup = liberty.scalar(timing.one("rise_constraint"))

    # Offsets of the input's 50% point after the clock's; the figure allows -setup
    full = SETUP_SLEW_NS / 0.6
    clock_middle = 2.0 + full / 2
    offsets = {"ontime": -setup, "late": -setup + 0.3 * abs(setup)}
    end = clock_middle + domino.EVALUATE_NS
    body = [f"vclk clk 0 pwl(0 0 2n 0 {2 + full}n 1.2)"]
    measures = [f".tran 0.1n {end}n"]
    for name, offset in offsets.items():
        start = clock_middle + offset - full / 2
        body += copy(name, {SETUP_PIN: f"pwl(0 0 {start}n 0 {start + full}n 1.2)"}, "clk", SETUP_LOAD_PF)
        measures += [f".meas tran m_least_{name} min v({name}_y) from=2n to={end}n",
                     f".meas tran m_end_{name} find v({name}_y) at={end - 0.1}n"]
    second = run(tmp_path, "CCDOR8 input setup, second simulation", body, measures)
    assert second["m_least_ontime"] >= 0.9 * 1.2
    assert second["m_end_late"] <= 0.1 * 1.2


# Pre-charge leakage, the replica's leakage and the capacitance of VREF

def leakage(group: liberty.Group, when: str) -> float:
    (found,) = [state for state in group.find("leakage_power") if state.attributes.get("when") == when]
    return float(found.attributes["value"])


def test_leakage_and_bias_pin_match_second_simulation(tmp_path):
    found = library()
    gate, replica = found.one("cell", "CCDOR8"), found.one("cell", "CCDREF")
    pin = gate.one("pin", "VREF")

    # A gate in pre-charge with its replica apart, a lone replica, and a gate whose VREF a ramp drives
    body = ["vclk clk 0 0"]
    body += copy("held", {}, "clk", 0.001)
    body += ["xlone lone_vref lone_vdd vss CCDREF", "vlone lone_vdd 0 1.2"]
    nets = " ".join("probe_vdd" for _ in INPUTS)
    body += [f"xprobe {nets} vss probe_vref probe_y probe_vdd vss CCDOR8", "vprobe probe_vdd 0 1.2",
             "cprobe probe_y 0 1f", "vprobevref probe_vref 0 pwl(0 0 2n 0 2.25n 1.2 5n 1.2 5.25n 0)"]
    inputs = " + ".join(f"v(held_{pin_.lower()}) * i(vheld{pin_.lower()})" for pin_ in INPUTS)
    measures = [".tran 5p 8n",
                f".meas tran m_gate find par('-1.2 * i(vheld) - ({inputs})') at=1n",
                ".meas tran m_replica find par('-1.2 * i(vlone)') at=1n",
                ".meas tran m_rise integ i(vprobevref) from=2n to=5n",
                ".meas tran m_fall integ i(vprobevref) from=5n to=8n"]
    second = run(tmp_path, "CCDOR8 and CCDREF leakage and VREF, second simulation", body, measures)

    # Leakage in pW, capacitance in pF
    when = "!CLK & " + " & ".join(INPUTS)
    assert leakage(gate, when) == pytest.approx(second["m_gate"] * 1e12, rel=0.05)
    assert float(replica.attributes["cell_leakage_power"]) == pytest.approx(second["m_replica"] * 1e12, rel=0.05)
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(abs(second["m_rise"]) / 1.2 * 1e12, rel=0.05)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(abs(second["m_fall"]) / 1.2 * 1e12, rel=0.05)
