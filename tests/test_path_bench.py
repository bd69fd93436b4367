"""Path bench tests."""

import dataclasses
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from kodyn.benches import netlist, path
from kodyn.benches.netlist import NetlistError
from kodyn.benches.path import Comparison, PathError
from kodyn import timing
from kodyn.characterise import corners
from kodyn.timing import TimingError

FOLDER = CASES / "path"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
STOP_NS = 12.0
CLOCK_NET = "v(xblock.domino_lo_n)"
LAUNCH_NET = "v(xblock.qn_0_)"


def waves(name: str, stop: float = STOP_NS) -> path.Waves:
    return path.read_waves(FOLDER / name, stop)


def segments():
    _, clock, launch = path.read_segments(FOLDER / f"{TYPICAL}.rpt", TYPICAL)
    return clock, launch


def wiring():
    return path.connections((ROOT / "block" / "central_five.v").read_text())


def ratio(sta_ps: float, spice_ps: float) -> float:
    return Comparison("clock", sta_ps, spice_ps).ratio


# Bound and compare the segments

@pytest.mark.parametrize("spice, bound", [(30.0, 2.0), (40.0, 2.0), (80.0, 4.0), (684.4, 34.22)])
def test_bound_by_hand(spice, bound):
    print(f"path test: {spice} ps gives a bound of {path.bound_ps(spice):.4f} ps, {bound} ps by hand")
    assert path.bound_ps(spice) == pytest.approx(bound)


@pytest.mark.parametrize("spice", [0.0, -5.0, float("nan"), float("inf")])
def test_bound_of_no_arrival_fails(spice):
    with pytest.raises(PathError):
        path.bound_ps(spice)


@pytest.mark.parametrize("segment", ["clock", "launch"])
@pytest.mark.parametrize("spice", [30.0, 100.0])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_error_just_past_the_bound(segment, spice, side, offset, passes):
    bound = path.bound_ps(spice)
    sta_ps = spice + side * (bound + offset)
    other = "launch" if segment == "clock" else "clock"
    found = path.worst([Comparison(segment, sta_ps, spice), Comparison(other, spice, spice)])
    assert found.name == segment
    assert (found.ratio <= 1) == passes


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_larger_ratio_in_both_orders(reverse):
    clock = Comparison("clock", 671.0, 684.5)
    launch = Comparison("launch", 272.0, 309.8)
    found = [launch, clock] if reverse else [clock, launch]
    assert path.worst(found).name == "launch"
    assert path.worst(found).ratio == pytest.approx(37.8 / 15.49, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_weighs_the_ratio_not_the_error(reverse):
    slow = Comparison("clock", 600.0, 630.0)  # 30 ps against 31.5 ps
    fast = Comparison("launch", 30.0, 33.0)  # 3 ps against 2 ps
    found = [fast, slow] if reverse else [slow, fast]
    assert path.worst(found).name == "launch"


def test_worst_of_nothing_fails():
    with pytest.raises(PathError):
        path.worst([])


@pytest.mark.parametrize("sta_ps", [0.0, -1.0, float("nan")])
def test_worst_refuses_an_opensta_arrival_of_no_path(sta_ps):
    with pytest.raises(PathError):
        path.worst([Comparison("clock", sta_ps, 100.0), Comparison("launch", 100.0, 100.0)])


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_cycle_in_both_orders(reverse):
    delays = {"A0": 684.4, "A7": 684.5, "A4": 683.7}
    if reverse:
        delays = dict(reversed(delays.items()))
    assert path.slowest(delays) == ("A7", 684.5)


def test_slowest_of_no_cycle_fails():
    with pytest.raises(PathError):
        path.slowest({})


def limits() -> dict[str, list[dict]]:
    rows = tomllib.loads((ROOT / "signoff" / "kodyn.limits.toml").read_text())["spec"]
    found: dict[str, list[dict]] = {}
    for row in rows:
        if row["figure"].startswith("path."):
            found.setdefault(row["figure"].split(".", 1)[1], []).append(row)
    return found


def test_figures_hold_every_row_of_the_bench():
    found = path.timing.read(FOLDER / f"{TYPICAL}.rpt", TYPICAL)
    comparisons = [Comparison("clock", 671.0, 684.5), Comparison("launch", 272.0, 309.8)]
    timed = path.figures(found, comparisons, 3.1e-5)
    untimed = path.figures(None, [], 1.6e-4)
    for name, rows in limits().items():
        assert name in timed.figures, name
        if any("corners" not in row for row in rows):
            assert name in untimed.figures, name
    assert list(untimed.figures) == ["parked_high_ma"]
    assert timed.figures["min_period_ns"] == pytest.approx(1.450749)
    assert timed.figures["hold_slack_ps"] == pytest.approx(228)
    assert timed.figures["clock_bound_ps"] == pytest.approx(34.225)
    assert timed.figures["error_over_bound"] == pytest.approx(37.8 / 15.49, rel=1e-3)
    for line in timed.lines():
        assert re.fullmatch(r"\w+ = \S+", line), line


# Read OpenSTA's segments

def test_segments_of_the_typical_report():
    clock, launch = segments()
    assert clock.gate == "gate_low" and clock.end.pin == "capture/D0" and clock.end.edge == "fall"
    assert clock.arrival_ps == pytest.approx(671)
    assert launch.gate == "gate_low" and launch.end.pin == "gate_low/A0" and launch.end.edge == "rise"
    assert launch.arrival_ps == pytest.approx(272)


@pytest.mark.parametrize("name", ["no_domino.rpt", "garbled.rpt"])
def test_report_missing_or_garbled_fails(name):
    with pytest.raises(TimingError):
        path.read_segments(FOLDER / name, TYPICAL)


def test_report_missing_fails(tmp_path):
    with pytest.raises(TimingError):
        path.read_segments(tmp_path / f"{TYPICAL}.rpt", TYPICAL)


def test_register_path_in_place_of_the_clock_segment_fails():
    with pytest.raises(PathError, match="starts at launch0/CLK|starts at clk"):
        path.read_segments(FOLDER / "register_path.rpt", TYPICAL)


def checked(found, **changes):
    return dataclasses.replace(found, **changes)


def clock_path():
    return path.timing.read(FOLDER / f"{TYPICAL}.rpt", TYPICAL).setup


def launch_path():
    return path.timing.read(FOLDER / f"{TYPICAL}.rpt", TYPICAL).domino


def test_clock_segment_on_the_rising_edge_fails():
    found = clock_path()
    points = (dataclasses.replace(found.points[0], edge="rise"), *found.points[1:])
    with pytest.raises(PathError, match="rise"):
        path.clock_segment(checked(found, points=points, edge="rise"))


def test_clock_segment_without_the_inverter_fails():
    found = clock_path()
    points = tuple(point for point in found.points if point.cell != "INV_X4")
    with pytest.raises(PathError, match="INV_X4"):
        path.clock_segment(checked(found, points=points))


def test_clock_segment_without_the_gate_fails():
    found = clock_path()
    points = tuple(point for point in found.points if point.cell != "CCDOR8")
    with pytest.raises(PathError, match="CCDOR8"):
        path.clock_segment(checked(found, points=points))


def test_clock_segment_ending_off_a_d_pin_fails():
    found = clock_path()
    points = (*found.points[:-1], dataclasses.replace(found.points[-1], pin="capture/CLK"))
    with pytest.raises(PathError, match="D pin"):
        path.clock_segment(checked(found, points=points))


def test_launch_segment_through_q_fails():
    found = launch_path()
    points = tuple(dataclasses.replace(point, pin="launch0/Q0") if point.pin == "launch0/QN0" else point
                   for point in found.points)
    with pytest.raises(PathError, match="QN"):
        path.launch_segment(checked(found, points=points))


def test_launch_segment_ending_off_an_a_pin_fails():
    found = launch_path()
    points = (*found.points[:-1], dataclasses.replace(found.points[-1], pin="gate_low/CLK"))
    with pytest.raises(PathError, match="A pin"):
        path.launch_segment(checked(found, points=points))


def test_launch_segment_on_the_falling_edge_fails():
    with pytest.raises(PathError):
        path.launch_segment(clock_path())


# Map pins and rename nets

def test_pin_to_net_mapping():
    found = wiring()
    assert path.pin_net(found, "launch0/QN0") == "qn[0]"
    assert path.pin_net(found, "gate_high/A5") == "qn[13]"
    assert path.pin_net(found, "capture/D1") == "domino_hi_n"
    assert path.pin_net(found, "clock_inverter/Y") == "domino_clk"
    assert path.bit_of(found, "qn[13]") == 13
    assert path.gate_bits(found, "gate_high") == {f"A{pin}": pin + 8 for pin in range(8)}
    assert path.gate_bits(found, "gate_low") == {f"A{pin}": pin for pin in range(8)}


@pytest.mark.parametrize("pin", ["launch9/QN0", "launch0/QN7", "launch0"])
def test_unknown_pin_fails(pin):
    with pytest.raises(PathError):
        path.pin_net(wiring(), pin)


def test_net_without_a_qn_driver_fails():
    with pytest.raises(PathError, match="QN drivers"):
        path.bit_of(wiring(), "domino_lo_n")


def test_garbled_verilog_fails():
    with pytest.raises(PathError, match="unreadable connection"):
        path.connections((FOLDER / "garbled.v").read_text())


def test_verilog_of_another_module_fails():
    with pytest.raises(PathError, match="no module"):
        path.connections((ROOT / "block" / "central_five.v").read_text(), module="nokit_block")


def test_segment_ends_on_their_nets():
    clock, launch = segments()
    found = wiring()
    assert path.end_net(found, clock) == "domino_lo_n"
    assert path.end_net(found, launch) == "qn[0]"


def test_segment_whose_driver_is_on_another_net_fails():
    clock, _ = segments()
    points = (*clock.points[:-1], dataclasses.replace(clock.end, pin="capture/D1"))
    with pytest.raises(PathError, match="reaches capture/D1"):
        path.end_net(wiring(), dataclasses.replace(clock, points=points, end=points[-1]))


@pytest.mark.parametrize("name, flat", [("qn[0]", "qn_0_"), ("d[15]", "d_15_"), ("clk", "clk")])
def test_bus_name(name, flat):
    assert netlist.bus_name(name) == flat


@pytest.mark.parametrize("name", ["qn[x]", "a[1][2]", "b]"])
def test_bus_name_of_no_bus_bit_fails(name):
    with pytest.raises(NetlistError, match="neither a plain name nor a bus bit"):
        netlist.bus_name(name)


def test_renaming_of_the_bus_bits():
    text = netlist.bus_names((FOLDER / "bus.spice").read_text())
    lines = text.splitlines()
    assert lines[1] == ".subckt central_five clk d_0_ d_1_ hit_lo_n hit_hi_n VDD VSS"
    assert lines[2].startswith("X0 qn_0_ d_0_ VSS VSS sg13_lv_nmos")
    assert lines[4] == "C0 qn_0_ q_10_ 1.5e-16"
    assert "[" not in text and "]" not in text
    block = path.read_block(FOLDER / "bus.spice")
    assert block.ports[:3] == ["clk", "d_0_", "d_1_"]
    assert block.probe("qn[0]") == "v(xblock.qn_0_)"
    assert block.probe("d[1]") == "v(d_1_)"


def test_renaming_onto_a_used_name_fails():
    with pytest.raises(NetlistError, match="would join nets: the netlist already has qn_0_"):
        netlist.bus_names((FOLDER / "clash.spice").read_text())


def test_bracket_left_after_renaming_fails():
    with pytest.raises(NetlistError, match="bracket that no renaming reaches"):
        netlist.bus_names((FOLDER / "nested.spice").read_text())


def test_probe_of_a_net_the_netlist_lacks_fails():
    with pytest.raises(PathError, match="no net"):
        path.read_block(FOLDER / "bus.spice").probe("qn[7]")


def test_ports_of_the_block():
    ports = ["clk", *(f"d_{bit}_" for bit in range(16)), "hit_lo_n", "hit_hi_n", "VDD", "VSS"]
    nodes = path.port_nodes(ports)
    assert nodes[0] == "clk" and nodes[-2:] == ["vdd", "0"]
    with pytest.raises(PathError, match="no port d_15_"):
        path.port_nodes(ports[:16] + ports[17:])
    with pytest.raises(PathError, match="VREF"):
        path.port_nodes([*ports, "VREF"])


# Drive the block

def test_sequence_holds_each_input_low_once():
    values = path.timed_sequence(0)
    assert values[:3] == [0, 0x0202, 0x0404] and values[-4:] == [0x0101, 0x0100, 0, 0xFFFF]
    found = wiring()
    low = path.evaluations(values, path.gate_bits(found, "gate_low"))
    high = path.evaluations(values, path.gate_bits(found, "gate_high"))
    assert low == [(f"A{(pin + 1) % 8}", 25.0 + 10 * pin) for pin in range(8)]
    assert high == low
    assert path.stop_ns(values) == 130.0


def test_sequence_missing_an_input_fails():
    values = path.timed_sequence(0)
    values.remove(path.one_hot(3))
    with pytest.raises(PathError, match="A3"):
        path.evaluations(values, path.gate_bits(wiring(), "gate_low"))


@pytest.mark.parametrize("bit, edge, when", [(0, "rise", 100.0), (0, "fall", 90.0), (9, "rise", 30.0),
                                             (9, "fall", 20.0), (7, "rise", 90.0), (8, "rise", 110.0),
                                             (15, "fall", 80.0)])
def test_launch_edge_of_each_qn(bit, edge, when):
    assert path.moves(path.timed_sequence(0), bit, edge) == when


@pytest.mark.parametrize("bit", [0, 5, 8, 15])
def test_launch_edge_is_quiet(bit):
    values = path.timed_sequence(bit)
    when = path.moves(values, bit, "rise")
    path.quiet(values, bit, when)
    print(f"path test: QN of d[{bit}] rises alone at {when:g} ns")


def test_launch_edge_with_a_neighbour_moving_fails():
    values = [0, 0x0001, 0x0002, 0, path.PARKED]
    when = path.moves(values, 0, "rise")
    with pytest.raises(PathError, match=r"d\[1\] also move"):
        path.quiet(values, 0, when)


def test_sequence_of_no_bit_fails():
    with pytest.raises(PathError, match="no bit 16"):
        path.timed_sequence(16)


def test_qn_that_never_moves_fails():
    with pytest.raises(PathError, match="0 rise moves"):
        path.moves([0, 0x0002, 0, path.PARKED], 0, "rise")


def test_plan_of_the_typical_report():
    clock, launch = segments()
    found = path.plan(clock, launch, wiring())
    assert (found.clock_net, found.launch_net, found.launch_edge) == ("domino_lo_n", "qn[0]", 100.0)
    assert sorted(pin for pin, _ in found.cycles) == [f"A{pin}" for pin in range(8)]
    assert found.values == path.timed_sequence(0)


def ramp_points(wave: str) -> list[tuple[float, float]]:
    words = wave.removeprefix("pwl(").removesuffix(")").split()
    return [(float(words[index].removesuffix("n")), float(words[index + 1])) for index in range(0, len(words), 2)]


def test_clock_and_data_ramps():
    values = path.timed_sequence(0)
    clock = ramp_points(path.clock_wave(values, VDD))
    assert clock[0] == (0.0, VDD)
    times = [when for when, _ in clock]
    assert times == sorted(times)
    falls = [(start, end) for (start, high), (end, low) in zip(clock, clock[1:]) if high == VDD and low == 0.0]
    assert [round((start + end) / 2, 6) for start, end in falls] == [5.0 + 10 * number for number in range(12)]
    rise_20_80 = 0.6 * (falls[0][1] - falls[0][0])
    print(f"path test: the clock ramp takes {rise_20_80 * 1000:.2f} ps from 20% to 80%")
    assert rise_20_80 == pytest.approx(0.05, abs=1e-5)
    data = ramp_points(path.data_wave(values, 0, VDD))
    assert [round((start + end) / 2, 6) for (start, _), (end, _) in zip(data[1::2], data[2::2])] == [87.5, 97.5, 117.5]


def test_parked_only_run():
    values = path.parked_sequence()
    assert values == [0, 0xFFFF] and path.stop_ns(values) == 30.0
    assert values == path.timed_sequence(0)[-2:]


def test_deck_of_the_block():
    setup = path.Setup(TYPICAL, VDD, FOLDER, FOLDER / "bus.spice", FOLDER / "header.spice", FOLDER)
    ports = ["clk", *(f"d_{bit}_" for bit in range(16)), "hit_lo_n", "hit_hi_n", "VDD", "VSS"]
    text = path.deck(setup, FOLDER / "bus.spice", ports, path.timed_sequence(0), ["v(clk)", LAUNCH_NET, "i(vdd)"])
    assert ".option klu" in text and "tran 20p 130n" in text
    assert f"wrdata path.txt v(clk) {LAUNCH_NET} i(vdd)" in text
    assert f"xblock clk {' '.join(f'd_{bit}_' for bit in range(16))} hit_lo_n hit_hi_n vdd 0 central_five" in text


# Read ngspice's output

def test_segments_of_a_hand_written_table():
    found = waves("good.txt")
    assert path.delay_ps(found, CLOCK_NET, "fall", "fall", 5.0, VDD) == pytest.approx(650.0)
    assert path.delay_ps(found, LAUNCH_NET, "rise", "rise", 10.0, VDD) == pytest.approx(250.0)
    assert path.clock_delays(found, CLOCK_NET, "fall", [("A3", 5.0)], VDD) == {"A3": pytest.approx(650.0)}
    assert path.parked_ma(found, STOP_NS) == pytest.approx(1e-3)


def test_clock_segment_missing_from_the_table_fails():
    with pytest.raises(PathError, match="never crosses"):
        path.delay_ps(waves("no_fall.txt"), CLOCK_NET, "fall", "fall", 5.0, VDD)


def test_launch_segment_missing_from_the_table_fails():
    with pytest.raises(PathError, match="no vector"):
        path.delay_ps(waves("no_launch.txt"), LAUNCH_NET, "rise", "rise", 10.0, VDD)


def test_launch_in_the_wrong_edge_fails():
    with pytest.raises(PathError, match="already"):
        path.delay_ps(waves("good.txt"), LAUNCH_NET, "rise", "fall", 10.0, VDD)


def test_net_that_moved_before_the_clock_fails():
    with pytest.raises(PathError, match="already"):
        path.delay_ps(waves("already_low.txt"), CLOCK_NET, "fall", "fall", 5.0, VDD)


def test_clock_edge_missing_from_the_window_fails():
    with pytest.raises(PathError, match="0 times"):
        path.delay_ps(waves("good.txt"), CLOCK_NET, "fall", "fall", 8.0, VDD)


def test_garbled_table_fails():
    with pytest.raises(PathError, match="no number"):
        waves("garbled.txt")


def test_table_that_stops_early_fails():
    with pytest.raises(PathError, match="not from 0 to 12"):
        waves("short.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(PathError, match="wrote no"):
        path.read_waves(tmp_path / "path.txt", STOP_NS)


def test_parked_current_that_flows_back_fails():
    found = waves("good.txt")
    reversed_supply = {name: ([-value for value in values] if name == "i(vdd)" else values)
                       for name, values in found.columns.items()}
    with pytest.raises(PathError, match="no block"):
        path.parked_ma(path.Waves(found.times, reversed_supply), STOP_NS)


def test_parked_window_past_the_run_fails():
    with pytest.raises(PathError, match="window"):
        path.parked_ma(waves("good.txt"), 14.0)


def test_mean_current_by_hand():
    found = path.Waves([0.0, 1.0, 2.0, 3.0], {"i(vdd)": [0.0, -2e-6, -2e-6, -4e-6]})
    # The current holds 2 uA for the first ns and ramps to 4 uA in the second, 2.5 uA on average
    assert path.mean_current(found, "i(vdd)", 1.0, 3.0) == pytest.approx(-2.5e-6)
    with pytest.raises(PathError, match="too few"):
        path.mean_current(found, "i(vdd)", 0.5, 3.0)


@pytest.mark.parametrize("start", [0.51, 0.53, 0.6])
def test_mean_current_of_a_ringing_supply(start):
    times = [0.02 * step for step in range(101)]
    ringing = [-25e-9 + (3.5e-6 if step % 2 else -3.5e-6) for step in range(101)]
    found = path.Waves(times, {"i(vdd)": ringing})
    assert path.mean_current(found, "i(vdd)", start, 2.0) == pytest.approx(-25e-9, rel=1e-6)


def test_ngspice_warning_of_a_missing_vector_fails():
    with pytest.raises(PathError, match="not available"):
        path.check_run((FOLDER / "missing_vector_output.txt").read_text(), 0)


def test_ngspice_error_or_exit_fails():
    with pytest.raises(PathError, match="Error"):
        path.check_run("Circuit: * central_five path bench\nError: Timestep too small\n", 0)
    with pytest.raises(PathError, match="exited with 1"):
        path.check_run("Circuit: * central_five path bench\n", 1)
    path.check_run("Circuit: * central_five path bench\n", 0)


# Run the command

def test_missing_netlist_ends_without_a_figure(tmp_path, capsys):
    code = path.main(["--corner", "fs_1p20V_125C", "--netlist", str(tmp_path / "none.spice"),
                      "--folder", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 1
    assert "no netlist" in captured.err
    assert not re.search(r"^\w+ = ", captured.out, re.MULTILINE)


def test_incomplete_signoff_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FOLDER / "bus.spice"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert path.main([]) == 1
    assert "incomplete" in capsys.readouterr().err


# Load the routed nets from the extraction

LOADS = FOLDER / "loads"


def ring_loads(block: str = "block.spice", cells: tuple[str, ...] = ("INVX",)) -> dict[str, float]:
    text = (LOADS / "ring.v").read_text()
    netlists = {cell: (LOADS / f"{cell}.spice").read_text() for cell in cells}
    return path.wiring_loads((LOADS / block).read_text(), netlists, path.connections(text), path.masters(text))


def test_wiring_loads_by_hand():
    # a: 3 + 1 + 0.5 fF in the block, less 0.4 + 0.5 fF of u1/Y and 0.2 fF of u2/A
    # b: 1 + 2 fF in the block, less 0.2 fF of u1/A and 0.9 fF of u2/Y
    found = ring_loads()
    print(f"path test: a {found['a'] * 1e15:.4f} fF, b {found['b'] * 1e15:.4f} fF")
    assert found == {"a": pytest.approx(3.4e-15), "b": pytest.approx(1.9e-15)}


def test_wiring_below_the_cells_own_fails():
    with pytest.raises(PathError, match="net a has 0.1 fF in the block, less than the 1.1 fF"):
        ring_loads("short.spice")


def test_wiring_loads_without_a_cell_netlist_fails():
    with pytest.raises(PathError, match="no extracted netlist of INVX"):
        ring_loads(cells=())


@pytest.mark.parametrize("name, message", [("bare.spice", "no capacitor"), ("garbled.spice", "unreadable capacitor")])
def test_wiring_loads_of_a_bare_or_garbled_netlist_fails(name, message):
    with pytest.raises(PathError, match=message):
        ring_loads(name)


def test_loads_script():
    text = path.loads_script({"qn[0]": 6.073e-15, "clk": 25.821e-15})
    assert "wire_load {clk} 0.025821\nwire_load {qn[0]} 0.006073\n" in text
    assert 'error "loads: $name matches [llength $found] nets"' in text


def timed_with(folder, loads: Path | None):
    command = [path.sta.binary(), "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")]
    settings = {**os.environ, "CORNER": TYPICAL, "BLOCK_DIR": str(folder), "REPORT_DIR": str(folder / "timing")}
    if loads is not None:
        settings["LOADS"] = str(loads)
    done = subprocess.run(command, cwd=ROOT, env=settings, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


def spef_totals(text: str) -> dict[str, float]:
    return {match.group(1): float(match.group(2)) * 1e-12 for match in re.finditer(r"\*D_NET (\S+) (\S+)", text)}


def test_loads_give_the_period_of_the_same_lumped_spef(tmp_path):
    folder = tmp_path / "block"
    shutil.copytree(CASES / "timing" / "tiny", folder)
    assert timed_with(folder, None).returncode == 0
    spef = timing.read(folder / "timing" / f"{TYPICAL}.rpt", TYPICAL)

    loads = folder / "loads.tcl"
    loads.write_text(path.loads_script(spef_totals((folder / "6_final.spef").read_text())))
    (folder / "timing" / f"{TYPICAL}.rpt").unlink()
    assert timed_with(folder, loads).returncode == 0
    found = timing.read(folder / "timing" / f"{TYPICAL}.rpt", TYPICAL)
    print(f"path test: shortest period {spef.shortest_period} ns from the SPEF, {found.shortest_period} ns from loads")
    assert found.shortest_period == pytest.approx(spef.shortest_period, abs=0.001)
    assert found.hold_slack == pytest.approx(spef.hold_slack, abs=0.001)


def test_loads_missing_a_net_fail(tmp_path):
    folder = tmp_path / "block"
    shutil.copytree(CASES / "timing" / "tiny", folder)
    totals = spef_totals((folder / "6_final.spef").read_text())
    del totals["domino_n"]
    loads = folder / "loads.tcl"
    loads.write_text(path.loads_script(totals))
    done = timed_with(folder, loads)
    assert done.returncode != 0 and "domino_n drives 2 loads with no entry" in done.stdout
    assert not (folder / "timing" / f"{TYPICAL}.rpt").exists()


def test_loads_naming_no_net_fail(tmp_path):
    folder = tmp_path / "block"
    shutil.copytree(CASES / "timing" / "tiny", folder)
    totals = spef_totals((folder / "6_final.spef").read_text()) | {"nokit_net": 1e-15}
    loads = folder / "loads.tcl"
    loads.write_text(path.loads_script(totals))
    done = timed_with(folder, loads)
    assert done.returncode != 0 and "loads: nokit_net matches 0 nets" in done.stdout


# Compare only where the specification asks

def test_compared_corners_of_the_specification():
    assert path.compared_corners() == ["typ_1p20V_25C", "slow_1p08V_125C"]


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "block_hold"\ncorners = ["typ_1p20V_25C"]\n', "no single row path_agreement"),
    ('[[spec]]\nname = "path_agreement"\n', "no single row path_agreement"),
    ('[[spec]\nname = "path_agreement"\n', "cannot read"),
])
def test_compared_corners_of_a_wrong_specification_fail(tmp_path, text, message):
    specification = tmp_path / "nokit.limits.toml"
    specification.write_text(text)
    with pytest.raises(PathError, match=message):
        path.compared_corners(specification)


def test_compared_corners_of_a_missing_specification_fail(tmp_path):
    with pytest.raises(PathError, match="cannot read"):
        path.compared_corners(tmp_path / "nokit.limits.toml")


def test_figures_without_a_comparison_give_no_agreement():
    found, clock, launch = path.read_segments(FOLDER / f"{TYPICAL}.rpt", TYPICAL)
    results = path.figures(found, [], 2e-5)
    assert "error_over_bound" not in results.figures
    assert set(results.figures) == {"min_period_ns", "hold_slack_ps", "parked_high_ma"}


# Second simulation: the launch flop with the block's wiring over it

EXTRACTED = ROOT / "build" / "extracted"


def inner_extra(block: str, cell: str, instance: str, master: str) -> dict[str, float]:
    """Capacitance that the block adds to each inner net of one instance, over the cell alone."""
    inside, alone = path.capacitors(block, path.CELL), path.capacitors(cell, master)
    ports = {port.lower() for port in netlist.read(cell, master).ports}
    nets = {node for one, other, _ in alone for node in (one, other)} - ports
    return {net: path.net_capacitance(inside, f"x{instance}_{net}") - path.net_capacitance(alone, net)
            for net in sorted(nets)}


def test_inner_clock_load_slows_the_launch_flop(tmp_path):
    for name in ("central_five", "DFF2"):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"no extracted netlist {EXTRACTED / name}.spice; run make block")
    block, cell = (EXTRACTED / "central_five.spice").read_text(), (EXTRACTED / "DFF2.spice").read_text()
    extra = inner_extra(block, cell, "launch0", "DFF2")
    print("path test: added to launch0 " + ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in extra.items()
                                                     if value > 0.1e-15))
    assert extra["ckn"] > 0.5e-15 and extra["ckp"] > 0.5e-15

    # Run DFF2 alone and loaded, with the block's load on QN1
    routed = (ROOT / "build" / "block" / "6_final.v").read_text()
    loads = path.wiring_loads(block, path.cell_netlists(path.masters(routed), EXTRACTED), path.connections(routed),
                              path.masters(routed))
    added = "\n".join(f"Cblock_{net} {net} VSS {value:.6g}" for net, value in extra.items() if value > 0)
    loaded = cell.replace(".subckt DFF2 ", ".subckt DFF2_ROUTED ", 1)
    loaded = loaded[:loaded.rindex(".ends")] + added + "\n.ends DFF2_ROUTED\n"
    corner = corners.pick([TYPICAL])[0]
    ramp = path.RAMP_NS
    ports = netlist.read(cell, "DFF2").ports
    nodes = {"CLK": "clk", "D0": "0", "D1": "d1", "VDD": "vdd", "VSS": "0"}

    def instance(name: str, master: str) -> str:
        return f"x{name} " + " ".join(nodes.get(port, f"{port.lower()}_{name}") for port in ports) + f" {master}"

    deck = "\n".join([
        "* DFF2 alone and with the block's wiring over it",
        *corners.model_cards(corner), f".temp {corner.temp:g}",
        f'.include "{tmp_path / "cells.spice"}"',
        "vdd vdd 0 1.2",
        f"vclk clk 0 pwl(0 1.2 {5 - ramp / 2}n 1.2 {5 + ramp / 2}n 0 {10 - ramp / 2}n 0 {10 + ramp / 2}n 1.2"
        f" {15 - ramp / 2}n 1.2 {15 + ramp / 2}n 0 {20 - ramp / 2}n 0 {20 + ramp / 2}n 1.2)",
        f"vd1 d1 0 pwl(0 1.2 17.5n 1.2 {17.5 + ramp}n 0)",
        instance("alone", "DFF2"), instance("routed", "DFF2_ROUTED"),
        f"cload_alone qn1_alone 0 {loads['qn[1]']:.6g}", f"cload_routed qn1_routed 0 {loads['qn[1]']:.6g}",
        ".option klu reltol=1e-4",
        ".control", "tran 10p 25n",
        "meas tran alone trig v(clk) val=0.6 rise=2 targ v(qn1_alone) val=0.6 rise=1",
        "meas tran routed trig v(clk) val=0.6 rise=2 targ v(qn1_routed) val=0.6 rise=1",
        ".endc", ".end"])
    (tmp_path / "cells.spice").write_text(cell + "\n" + loaded)
    (tmp_path / "dff2.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    done = subprocess.run(["ngspice", "-b", "dff2.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"^(alone|routed)\s*=\s*(\S+)", done.stdout, re.M)}
    assert set(found) == {"alone", "routed"}, done.stdout[-2000:]
    print(f"path test: CLK to QN1 of DFF2 at typ with {loads['qn[1]'] * 1e15:.2f} fF, {found['alone'] * 1e12:.1f} ps"
          f" alone and {found['routed'] * 1e12:.1f} ps with the block's wiring over launch0")
    assert found["routed"] - found["alone"] > 10e-12
