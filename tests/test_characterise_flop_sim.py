"""DFF2 setup by bisection against a plain sweep of the data edge."""

import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from kodyn.characterise import cell, corners, flop
from kodyn.characterise.corners import model_cards, spiceinit
from kodyn.characterise.deck import deck, read_figures

FOLDER = CASES / "characterise"
TYPICAL = corners.LIBERTY[0]
PIN = "D0"
SLEW_NS = 0.15
GRID = 1
SWEEP_STEP_PS = 2.0
SWEEP_REACH_PS = 12.0


def run(folder: Path, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return done.stdout


def bisection(folder: Path) -> tuple[dict[str, float], float]:
    """The characteriser's setup of D0 rising and D1 falling at the middle grid point, and its resolution, in ps."""
    dut = cell.load("DFF2", FOLDER / "cells", FOLDER / "extracted", FOLDER / "lef")
    assert dut.constraint_slews[GRID] == SLEW_NS
    corner = corners.pick([TYPICAL])[0]
    reference, setup = flop.reference_label("rise", GRID, GRID), flop.constraint_label("setup", "rise", GRID, GRID)
    points = [point for point in flop.plan(dut, corner) if point.label in (reference, setup)]
    assert [point.label for point in points] == [reference, setup]
    print(f"bisection: {setup} on the schematic at {TYPICAL}", flush=True)
    figures = read_figures(run(folder, deck(dut, corner, points)), points)
    frame = flop.constraint_frame(dut, SLEW_NS, SLEW_NS)
    found = {}
    for pin, value in (("D0", True), ("D1", False)):
        search = flop.setup_search(dut, corner.vdd, pin, value, frame)
        offset = flop.settle(dut, corner.vdd, figures[setup], search, figures[reference], [pin],
                             lambda _, value=value: value, setup)
        found[pin] = -offset * 1e12
    resolution = abs(search.failing - search.passing) / 2 ** search.steps
    return found, resolution * 1e12


def sweep(folder: Path, offsets_ps: list[float], other_ps: float) -> dict[float, bool]:
    """Whether D0 rising at each offset of its midpoint after the clock's is captured within 10% growth.

    The first offset, far ahead of the clock, gives the reference delays. D1 falls at other_ps, as it does in
    the characteriser's transients, since the bits share the clock buffer and move each other's delays by a
    few ps.
    """
    vdd = 1.2
    full = SLEW_NS / 0.6
    clock_middle = 3.0 + full / 2
    lines = [
        "* DFF2 setup of D0 rising, second simulation",
        *model_cards(corners.pick([TYPICAL])[0]),
        ".temp 25",
        f'.include "{FOLDER / "extracted" / "DFF2.spice"}"',
        "xdut clk d0 d1 q0 q1 qn0 qn1 vdd vss DFF2",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk 0 pwl(0 0 0.2n 0 {0.2 + full}n {vdd} 1.2n {vdd} {1.2 + full}n 0 3n 0 {3 + full}n {vdd})",
        "vd0 d0 0 pwl(0 0 1 0)",
        "vd1 d1 0 pwl(0 0 1 0)",
        *(f"c{name} {name} 0 1f" for name in ("q0", "q1", "qn0", "qn1")),
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        ".control",
    ]
    for number, offset in enumerate(offsets_ps):
        start = clock_middle + offset * 1e-3 - full / 2
        other = clock_middle + (offset if number == 0 else other_ps) * 1e-3 - full / 2
        lines += [
            f"alter @vd0[pwl] = [ 0 0 {start:.6f}n 0 {start + full:.6f}n {vdd} ]",
            f"alter @vd1[pwl] = [ 0 {vdd} {other:.6f}n {vdd} {other + full:.6f}n 0 ]",
            "tran 1p 4.5n 0 10p",
            "let tq = -1", "let tqn = -1", "let lq = -2", "let lqn = -2",
            "meas tran tq trig v(clk) val=0.6 rise=2 targ v(q0) val=0.6 rise=1 td=2.9n",
            "meas tran tqn trig v(clk) val=0.6 rise=2 targ v(qn0) val=0.6 fall=1 td=2.9n",
            "meas tran lq trig v(clk) val=0.6 rise=2 targ v(q0) val=0.6 cross=last td=2.9n",
            "meas tran lqn trig v(clk) val=0.6 rise=2 targ v(qn0) val=0.6 cross=last td=2.9n",
            "meas tran eq find v(q0) at=4.45n",
            "meas tran eqn find v(qn0) at=4.45n",
            f'echo "sweep {number} $&tq $&tqn $&lq $&lqn $&eq $&eqn"',
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    print(f"sweep: {len(offsets_ps)} data edges from {offsets_ps[1]:g} ps to {offsets_ps[-1]:g} ps", flush=True)
    found = {}
    for line in run(folder, "\n".join(lines) + "\n").splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "sweep":
            found[offsets_ps[int(words[1])]] = [float(word) for word in words[2:]]
    assert sorted(found) == sorted(offsets_ps)
    reference = found[offsets_ps[0]]
    assert reference[0] > 0 and reference[1] > 0 and reference[4] > 0.9 * vdd and reference[5] < 0.1 * vdd

    def passes(values):
        q, qn, last_q, last_qn, end_q, end_qn = values
        return (0 < q <= 1.1 * reference[0] and 0 < qn <= 1.1 * reference[1] and abs(last_q - q) < 1e-13
                and abs(last_qn - qn) < 1e-13 and end_q > 0.9 * vdd and end_qn < 0.1 * vdd)

    return {offset: passes(values) for offset, values in found.items()}


def test_setup_matches_a_plain_sweep(tmp_path):
    found, resolution = bisection(tmp_path / "bisection")
    setup = found[PIN]
    print(f"bisection: setup {setup:.1f} ps at {resolution:.1f} ps resolution, D1 {found['D1']:.1f} ps", flush=True)

    # Sweep the data edge in plain steps across the region the bisection found
    count = int(2 * SWEEP_REACH_PS / SWEEP_STEP_PS) + 1
    offsets = [-1500.0] + [-setup - SWEEP_REACH_PS + SWEEP_STEP_PS * step for step in range(count)]
    verdicts = sweep(tmp_path / "sweep", offsets, -found["D1"])
    region = offsets[1:]
    assert verdicts[region[0]] and not verdicts[region[-1]], verdicts
    latest = max(offset for offset in region if verdicts[offset])
    swept = -latest
    print(f"sweep: setup {swept:.1f} ps at {SWEEP_STEP_PS:g} ps steps", flush=True)
    assert setup == pytest.approx(swept, abs=SWEEP_STEP_PS + resolution)
