"""Static tree and OpenSTA tests."""

import re

import pytest

from kodyn import compare, sta, tree
from kodyn.characterise import liberty
from kodyn.characterise.logic import Function
from kodyn.lookup import CompareError
from kodyn.sta import Point, StaError, TimingPath

CORNER = "typ_1p20V_25C"
VDD = 1.2
SLEW = 0.05
LOAD = 0.01
NAND = "sg13g2_nand4_1"
NOR = "sg13g2_nor2_1"
FUNCTION = "!CLK | (A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7)"


@pytest.fixture(scope="module")
def kit():
    path = compare.kit_liberty(CORNER)
    return path, liberty.read(path)


@pytest.fixture(scope="module")
def gates(kit):
    return tree.instances(tree.TREES["CCDOR8"], kit[1])


@pytest.fixture(scope="module")
def timed(kit, gates, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tree")
    paths = tree.timing("CCDOR8_tree", gates, kit[0], folder, SLEW, LOAD)
    print(f"OpenSTA timed {len(paths)} paths in {folder}")
    return folder, paths


@pytest.fixture(scope="module")
def report(timed):
    return (timed[0] / "sta.log").read_text()


def upper_capacitance(library, cell: str, pin: str, edge: str) -> float:
    """OpenSTA loads a net with the upper end of the pin's range for a max path."""
    return float(library.one("cell", cell).one("pin", pin).attributes[f"{edge}_capacitance_range"][0][1])


def arc(library, cell: str, pin: str, kind: str, slew: float, load: float) -> float:
    return liberty.interpolate(liberty.timing_table(library, cell, "Y", pin, kind), slew, load)


def energy_table(library, cell: str, pin: str, kind: str, slew: float, load: float) -> float:
    groups = [group for group in library.one("cell", cell).one("pin", "Y").find("internal_power")
              if group.attributes["related_pin"] == pin]
    return liberty.interpolate(liberty.table(groups[0].one(kind)), slew, load)


def hand_path(library, start: str, edge: str) -> dict[str, float]:
    """Delay of one path from the kit's tables, the nor2 input carrying the slowest nand4 slew."""
    number = int(start[1:])
    nand_pin, nor_pin = "ABCD"[number % 4], "AB"[number // 4]
    inner = "fall" if edge == "rise" else "rise"
    outer = "rise" if edge == "rise" else "fall"
    load = upper_capacitance(library, NOR, nor_pin, inner)
    first = arc(library, NAND, nand_pin, f"cell_{inner}", SLEW, load)
    # OpenSTA carries the slowest slew at a net over every arc into it, not the slew of the path.
    slew = max(arc(library, NAND, pin, f"{inner}_transition", SLEW, load) for pin in "ABCD")
    second = arc(library, NOR, nor_pin, f"cell_{outer}", slew, LOAD)
    return {"delay": first + second, "load": load, "slew": slew, "nand": nand_pin, "nor": nor_pin}


# Netlist and function

def test_netlist_holds_the_tree(gates):
    text = tree.netlist("CCDOR8_tree", gates)
    print(text)
    assert text.startswith("module CCDOR8_tree (A0, A1, A2, A3, A4, A5, A6, A7, Y);")
    assert f"{NAND} first0 (.A(A0), .B(A1), .C(A2), .D(A3), .Y(first0_y));" in text
    assert f"{NAND} first1 (.A(A4), .B(A5), .C(A6), .D(A7), .Y(first1_y));" in text
    assert f"{NOR} last (.A(first0_y), .B(first1_y), .Y(Y));" in text


def test_tree_computes_the_ccd_function(kit, gates):
    tree.check_function(kit[1], gates, Function(FUNCTION), {"CLK": True})


def test_tree_against_a_wrong_function_fails(kit, gates):
    with pytest.raises(CompareError, match="the tree differs"):
        tree.check_function(kit[1], gates, Function("!CLK | (A0 & A1 & A2 & A3)"), {"CLK": True})


def test_function_with_a_pin_the_tree_lacks_fails(kit, gates):
    with pytest.raises(CompareError, match="no input A8"):
        tree.check_function(kit[1], gates, Function(FUNCTION.replace("A7", "A8")), {"CLK": True})


# Delay

def test_every_path_matches_hand_calculation(kit, timed):
    paths = timed[1]
    assert sorted((path.start, path.edge) for path in paths) == sorted(
        (f"A{number}", edge) for number in range(8) for edge in ("rise", "fall"))
    for path in paths:
        hand = hand_path(kit[1], path.start, path.edge)
        print(f"{path.start} {path.edge}: OpenSTA {path.arrival * 1000:.2f} ps, tables {hand['delay'] * 1000:.2f} ps")
        assert path.arrival == pytest.approx(hand["delay"], rel=1e-3)
        assert path.end.edge == path.edge


def test_worst_path_matches_hand_calculation(kit, timed):
    worst = tree.worst(timed[1])
    hands = {(f"A{number}", edge): hand_path(kit[1], f"A{number}", edge)["delay"]
             for number in range(8) for edge in ("rise", "fall")}
    slowest = max(hands, key=hands.get)
    print(f"worst: OpenSTA {worst.start} {worst.edge} {worst.arrival * 1000:.2f} ps, tables {slowest}")
    assert (worst.start, worst.edge) == slowest == ("A3", "rise")
    assert worst.arrival == pytest.approx(hands[slowest], rel=0.03)


def path(start: str, edge: str, arrival: float) -> TimingPath:
    points = (Point(start, "in", edge, 0.003, SLEW, 0.0, 0.0), Point("Y", "out", edge, None, 0.1, 0.0, arrival))
    return TimingPath(start, edge, points, arrival)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_latest_in_both_orders(reverse):
    paths = [path("A0", "rise", 0.20), path("A1", "fall", 0.23), path("A2", "rise", 0.21)]
    if reverse:
        paths.reverse()
    assert (tree.worst(paths).start, tree.worst(paths).edge) == ("A1", "fall")


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError, match="no path"):
        tree.worst([])


# Energy, leakage and area

def test_energy_matches_hand_sum(kit, gates, timed):
    library = kit[1]
    found = tree.figures("CCDOR8", gates, library, kit[0], timed[0], SLEW, LOAD, VDD)
    falling, rising = hand_path(library, "A3", "fall"), hand_path(library, "A3", "rise")
    nand, nor = falling["nand"], falling["nor"]
    parts = {
        "nand4 rise": energy_table(library, NAND, nand, "rise_power", SLEW, falling["load"]),
        "nand4 fall": energy_table(library, NAND, nand, "fall_power", SLEW, rising["load"]),
        "nor2 fall": energy_table(library, NOR, nor, "fall_power", falling["slew"], LOAD),
        "nor2 rise": energy_table(library, NOR, nor, "rise_power", rising["slew"], LOAD),
        "internal net": falling["load"] * VDD * VDD,
        "load": LOAD * VDD * VDD,
    }
    print(", ".join(f"{name} {value * 1000:.3f} fJ" for name, value in parts.items()))
    print(f"OpenSTA path energy {found.energy * 1000:.3f} fJ")
    assert found.worst.start == "A3"
    assert found.energy == pytest.approx(sum(parts.values()), rel=1e-3)


def test_leakage_and_area_match_hand_sum(kit, gates):
    library = kit[1]

    def state(cell: str, when: str) -> float:
        groups = [group for group in library.one("cell", cell).find("leakage_power") if group.attributes["when"] == when]
        return float(groups[0].attributes["value"])

    hand = 2 * state(NAND, "A&B&C&D&!Y") + state(NOR, "!A&!B")
    print(f"leakage {tree.leakage(library, gates):.4g} pW, tables {hand:.4g} pW")
    assert tree.leakage(library, gates) == pytest.approx(hand)
    area = sum(float(library.one("cell", cell).attributes["area"]) for cell in (NAND, NAND, NOR))
    assert area == pytest.approx(29.0304)


def test_gate_without_its_energy_arc_fails(kit, timed):
    library = liberty.parse(kit[0].read_text())
    nor = library.one("cell", NOR).one("pin", "Y")
    nor.groups = [group for group in nor.groups
                  if not (group.kind == "internal_power" and group.attributes["related_pin"] == "A")]
    hit = [path for path in timed[1] if path.start == "A3"]
    with pytest.raises(CompareError, match="0 internal_power groups of Y related to A"):
        tree.energy(library, hit, VDD)


# OpenSTA output

def test_report_reads_back(report):
    paths = sta.paths(report)
    first = paths[0]
    assert (first.start, first.edge) == ("A0", "rise")
    assert [point.pin for point in first.points] == ["A0", "first0/A", "first0/Y", "last/A", "last/Y", "Y"]
    assert [point.edge for point in first.points] == ["rise", "rise", "fall", "fall", "rise", "rise"]
    assert first.points[2].capacitance is not None and first.points[1].capacitance is None


GARBLES = {
    "arrival line dropped": (lambda text: re.sub(r".*data arrival time\n", "", text, count=1), "unreadable line"),
    "stray warning": (lambda text: text.replace("(Path is unconstrained)\n", "(Path is unconstrained)\nWarning: odd\n", 1),
                      "unexpected lines after the arrival"),
    "number garbled": (lambda text: re.sub(r"(\d\.\d{6}) v first0/Y", r"\1x v first0/Y", text, count=1), "unreadable line"),
    "no path found": (lambda text: text.split("path A0 fall")[0] + "path A0 fall\nNo paths found.\n", "too short"),
    "leading line": (lambda text: "Error: odd\n" + text, "before the first path"),
    "empty": (lambda text: "", "no path"),
    "wrong start": (lambda text: text.replace("path A0 rise", "path A1 rise", 1), "Startpoint: A0"),
    "wrong edge": (lambda text: text.replace("path A0 rise", "path A0 fall", 1), "starts with a rise edge"),
    "arrival differs": (lambda text: re.sub(r"(\s)(\d\.\d+)(\s+data arrival time)", r"\g<1>9.999999\3", text, count=1),
                        "differs from the last point"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_report_fails(report, garble):
    change, message = GARBLES[garble]
    with pytest.raises(StaError, match=message):
        sta.paths(change(report))


def test_report_missing_a_path_fails(kit, gates, report, tmp_path, monkeypatch):
    shortened = "path A7 fall".join(report.split("path A7 fall")[:1])
    monkeypatch.setattr(sta, "run", lambda script, folder, settings: shortened)
    with pytest.raises(CompareError, match=r"missing \[\('A7', 'fall'\)\]"):
        tree.timing("CCDOR8_tree", gates, kit[0], tmp_path, SLEW, LOAD)


def test_missing_sta_fails(kit, gates, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="no OpenSTA"):
        tree.timing("CCDOR8_tree", gates, kit[0], tmp_path, SLEW, LOAD)
    with pytest.raises(StaError, match="no OpenSTA"):
        sta.version()


def test_sta_error_fails(gates, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (nokit) {\n  cell (sg13g2_nand4_1) {\n")
    with pytest.raises(StaError, match="failed"):
        tree.timing("CCDOR8_tree", gates, garbled, tmp_path / "run", SLEW, LOAD)


def test_missing_kit_liberty_fails(gates, tmp_path):
    with pytest.raises(CompareError, match="no kit Liberty"):
        tree.timing("CCDOR8_tree", gates, tmp_path / "nokit.lib", tmp_path, SLEW, LOAD)


def test_sta_version():
    found = sta.version()
    print(f"OpenSTA {found}")
    assert re.fullmatch(r"\d+\.\d+\.\d+", found)
