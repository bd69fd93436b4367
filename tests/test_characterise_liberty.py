"""Liberty writer and reader tests."""

import re

import pytest

from kodyn.characterise import liberty
from kodyn.characterise.corners import Corner
from kodyn.characterise.liberty import LibertyError
from kodyn.characterise.model import Arc, InputPin, Leakage, Result

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
FAST = Corner("fast_1p32V_m40C", "ff", 1.32, -40.0, "bcs", "bcs")
SLEWS = [0.02, 0.15, 1.0]
LOADS = [0.001, 0.3]
TABLES = {
    "cell_rise": [[0.0143, 0.121], [0.0215, 0.135], [0.0612, 0.2]],
    "rise_transition": [[0.00665, 0.16], [0.0312, 0.17], [0.125, 0.25]],
    "cell_fall": [[0.0158, 0.132], [0.0233, 0.144], [0.0587, 0.19]],
    "fall_transition": [[0.00852, 0.15], [0.0287, 0.16], [0.118, 0.24]],
}
ENERGY = {
    "rise_power": [[1.5e-14, 1.25e-14], [1.75e-14, -0.0], [2.5e-14, 2.25e-14]],
    "fall_power": [[-3e-15, 4e-15], [5e-15, 6e-15], [7e-15, 8e-15]],
}


def inverter(rise_capacitance=0.0114455, fall_capacitance=0.0114522, leakage=(1.70672e-10, 3.0324e-10)) -> Result:
    arc = Arc("Y", "A", "negative_unate", slews=list(SLEWS), loads=list(LOADS), tables=TABLES, energy=ENERGY)
    return Result("INV", "combinational", 7.2576, TYPICAL.name,
                  inputs=[InputPin("A", rise_capacitance, fall_capacitance, SLEWS[-1])],
                  outputs={"Y": "!A"}, max_capacitance={"Y": LOADS[-1]}, arcs=[arc],
                  leakage=[Leakage("!A", leakage[0]), Leakage("A", leakage[1])])


def well() -> Result:
    """A physical cell whose leakage is the negative zero that -VDD * 0 gives."""
    return Result("WELL", "physical", 2.4192, TYPICAL.name, leakage=[Leakage("", -TYPICAL.vdd * 0.0)])


def written(*results, corner=TYPICAL) -> str:
    return liberty.Writer(corner).write(list(results))


# Numbers

@pytest.mark.parametrize("value, text", [
    (-0.0, "0"),
    (0.0, "0"),
    (-0.5, "-0.5"),
    (25.0, "25"),
    (-40.0, "-40"),
    (1.2345678, "1.23457"),
    (1e-7, "1e-07"),
    (-1e-7, "-1e-07"),
    (303.24, "303.24"),
])
def test_number(value, text):
    assert liberty.number(value) == text


def test_numbers():
    assert liberty.numbers([0.02, 1.0, -0.0, -0.25]) == "0.02, 1, 0, -0.25"


def test_no_negative_zero_written():
    text = written(inverter(), well())
    assert re.search(r"(?<![\w.])-0(?![\w.])", text) is None
    assert "cell_leakage_power : 0;" in text


# Round trip

def test_timing_tables_round_trip():
    library = liberty.parse(written(inverter(), well()))
    for kind, rows in TABLES.items():
        found = liberty.timing_table(library, "INV", "Y", "A", kind)
        assert found.slews == SLEWS
        assert found.loads == LOADS
        assert found.values == rows


def test_energy_tables_round_trip():
    library = liberty.parse(written(inverter()))
    power = library.one("cell", "INV").one("pin", "Y").one("internal_power")
    assert power.attributes["related_pin"] == "A"
    for kind, rows in ENERGY.items():
        found = liberty.table(power.one(kind))
        assert found.slews == SLEWS and found.loads == LOADS
        for row, energies in zip(found.values, rows, strict=True):
            assert row == pytest.approx([energy * 1e12 for energy in energies])


def test_output_pin():
    pin = liberty.parse(written(inverter())).one("cell", "INV").one("pin", "Y")
    assert pin.attributes["direction"] == "output"
    assert pin.attributes["function"] == "!A"
    assert pin.attributes["max_capacitance"] == "0.3"
    timing = pin.one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert timing.attributes["timing_type"] == "combinational"


@pytest.mark.parametrize("rise, fall", [(0.0125, 0.0115), (0.0115, 0.0125)], ids=["rise-larger", "fall-larger"])
def test_input_pin(rise, fall):
    pin = liberty.parse(written(inverter(rise, fall))).one("cell", "INV").one("pin", "A")
    assert pin.attributes["direction"] == "input"
    assert pin.attributes["capacitance"] == "0.0125"
    assert pin.attributes["rise_capacitance"] == liberty.number(rise)
    assert pin.attributes["fall_capacitance"] == liberty.number(fall)
    assert pin.attributes["max_transition"] == "1"


@pytest.mark.parametrize("leakage", [(3.0324e-10, 1.70672e-10), (1.70672e-10, 3.0324e-10)],
                         ids=["largest-first", "largest-last"])
def test_leakage(leakage):
    cell = liberty.parse(written(inverter(leakage=leakage))).one("cell", "INV")
    assert cell.attributes["cell_leakage_power"] == "303.24"
    states = [(group.attributes["when"], group.attributes["value"]) for group in cell.find("leakage_power")]
    assert states == [("!A", liberty.number(leakage[0] * 1e12)), ("A", liberty.number(leakage[1] * 1e12))]


def test_physical_cell():
    library = liberty.parse(written(inverter(), well()))
    cell = library.one("cell", "WELL")
    assert cell.attributes["area"] == "2.4192"
    assert cell.attributes["dont_use"] == "true"
    assert cell.attributes["cell_leakage_power"] == "0"
    assert cell.find("pin") == []
    assert cell.find("leakage_power") == []
    assert [group.names for group in cell.find("pg_pin")] == [["VDD"], ["VSS"]]
    assert cell.one("pg_pin", "VSS").attributes["pg_type"] == "primary_ground"


def test_combinational_cell_is_usable():
    cell = liberty.parse(written(inverter())).one("cell", "INV")
    assert "dont_use" not in cell.attributes
    assert cell.attributes["area"] == "7.2576"


# Library head

def test_library_head():
    library = liberty.parse(written(inverter(), corner=FAST))
    assert library.names == ["kodyn_fast_1p32V_m40C"]
    assert library.attributes["nom_temperature"] == "-40"
    assert library.attributes["nom_voltage"] == "1.32"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["leakage_power_unit"] == "1pW"
    assert library.attributes["capacitive_load_unit"] == [["1", "pf"]]
    assert library.attributes["voltage_map"] == [["VDD", "1.32"], ["VSS", "0"]]
    conditions = library.one("operating_conditions", "fast_1p32V_m40C")
    assert conditions.attributes["temperature"] == "-40" and conditions.attributes["voltage"] == "1.32"
    assert library.attributes["default_operating_conditions"] == "fast_1p32V_m40C"


def test_templates():
    other = inverter()
    other.cell = "INV_B"
    other.arcs[0] = Arc("Y", "A", "negative_unate", slews=[0.1, 0.2], loads=[0.01, 0.02],
                        tables={kind: [[1.0, 2.0], [3.0, 4.0]] for kind in TABLES},
                        energy={kind: [[0.0, 0.0], [0.0, 0.0]] for kind in ENERGY})
    library = liberty.parse(written(inverter(), other))
    for group in ("lu_table_template", "power_lut_template"):
        assert [template.names for template in library.find(group)] == [["table_3x2_1"], ["table_2x2_2"]]
        template = library.one(group, "table_2x2_2")
        assert template.attributes["variable_1"] == "input_net_transition"
        assert template.attributes["variable_2"] == "total_output_net_capacitance"
        assert template.attributes["index_1"] == [["0.1, 0.2"]]
    for name, template in (("INV", "table_3x2_1"), ("INV_B", "table_2x2_2")):
        timing = library.one("cell", name).one("pin", "Y").one("timing")
        assert timing.one("cell_rise").names == [template]


def test_worst_leakage():
    assert inverter(leakage=(3e-10, 1e-10)).worst_leakage == 3e-10
    assert inverter(leakage=(1e-10, 3e-10)).worst_leakage == 3e-10


def test_worst_leakage_without_states():
    with pytest.raises(ValueError, match="INV has no leakage state"):
        Result("INV", "combinational", 1.0, TYPICAL.name).worst_leakage


# Files

def test_write_and_read(tmp_path):
    path = liberty.write(TYPICAL, [inverter(), well()], tmp_path / "lib" / "kodyn_typ_1p20V_25C.lib")
    library = liberty.read(path)
    assert [cell.names for cell in library.find("cell")] == [["INV"], ["WELL"]]


def test_read_missing(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty"):
        liberty.read(tmp_path / "kodyn_typ_1p20V_25C.lib")


def test_timing_table_missing_arc():
    library = liberty.parse(written(inverter()))
    with pytest.raises(LibertyError, match="INV: 0 timing groups from B to Y"):
        liberty.timing_table(library, "INV", "Y", "B", "cell_rise")


def test_timing_table_missing_cell():
    library = liberty.parse(written(inverter()))
    with pytest.raises(LibertyError, match=r"has 0 cell \(INV_B\) groups"):
        liberty.timing_table(library, "INV_B", "Y", "A", "cell_rise")


# Garbled text

@pytest.mark.parametrize("text, expect", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "expected '}' in Liberty, found 'the end'"),
    ("library (x) {\n}\n}\n", "Liberty ends after '}'"),
    ("library (x) {\n  area : 1\n}\n", "expected ';' in Liberty, found '}'"),
    ('library (x) {\n  comment : "open;\n}\n', "unreadable Liberty at line 2"),
    ("library (x) {\n  cell a {\n  }\n}\n", "expected '\\(' in Liberty, found 'a'"),
    ("cell (a) {\n}\n", "has 0 library groups"),
    ("library (x) {\n}\nlibrary (y) {\n}\n", "has 2 library groups"),
    ("", "has 0 library groups"),
], ids=["unclosed", "extra-close", "no-semicolon", "open-string", "no-bracket", "no-library", "two-libraries",
        "empty"])
def test_garbled(text, expect):
    with pytest.raises(LibertyError, match=expect):
        liberty.parse(text)


def test_garbled_cut_after_colon():
    with pytest.raises(LibertyError):
        liberty.parse("library (x) {\n  cell (a) {\n    area :")


def one_table(index_1: str, index_2: str, rows: list[str]) -> str:
    """A library with one cell whose only arc holds one cell_rise table."""
    values = ", \\\n".join(f'            "{row}"' for row in rows)
    return "\n".join([
        "library (x) {",
        "  cell (a) {",
        "    pin (Y) {",
        "      timing () {",
        '        related_pin : "A";',
        "        cell_rise (t) {",
        f'          index_1 ("{index_1}");',
        f'          index_2 ("{index_2}");',
        "          values ( \\",
        values + " \\",
        "          );",
        "        }",
        "      }",
        "    }",
        "  }",
        "}",
    ])


def test_hand_written_table():
    library = liberty.parse(one_table("0.1, 0.2", "0.01, 0.02", ["1, 2", "3, 4"]))
    found = liberty.timing_table(library, "a", "Y", "A", "cell_rise")
    assert (found.slews, found.loads, found.values) == ([0.1, 0.2], [0.01, 0.02], [[1.0, 2.0], [3.0, 4.0]])


@pytest.mark.parametrize("index_1, rows, expect", [
    ("0.1, 0.2", ["1, 2", "3"], "table cell_rise is not 2 by 2"),
    ("0.1, 0.2", ["1, 2, 5", "3, 4"], "table cell_rise is not 2 by 2"),
    ("0.1, 0.2", ["1, 2"], "table cell_rise is not 2 by 2"),
    ("0.1, 0.2", ["1, 2", "3, fast"], "a table holds no number: '3, fast'"),
    ("0.1, slow", ["1, 2", "3, 4"], "a table holds no number: '0.1, slow'"),
], ids=["row-short", "row-long", "row-missing", "word-in-values", "word-in-index"])
def test_garbled_table(index_1, rows, expect):
    library = liberty.parse(one_table(index_1, "0.01, 0.02", rows))
    with pytest.raises(LibertyError, match=expect):
        liberty.timing_table(library, "a", "Y", "A", "cell_rise")


def test_table_without_index():
    text = one_table("0.1, 0.2", "0.01, 0.02", ["1, 2", "3, 4"]).replace('          index_2 ("0.01, 0.02");\n', "")
    library = liberty.parse(text)
    with pytest.raises(LibertyError, match="table cell_rise lacks 'index_2'"):
        liberty.timing_table(library, "a", "Y", "A", "cell_rise")


# Interpolation

def surface(slew: float, load: float) -> float:
    """A function that bilinear interpolation reproduces exactly."""
    return 100 * slew + 10 * load + slew * load


def surface_table() -> liberty.Table:
    return liberty.Table(SLEWS, [0.001, 0.03, 0.3],
                         [[surface(slew, load) for load in [0.001, 0.03, 0.3]] for slew in SLEWS])


@pytest.mark.parametrize("slew, load", [
    (0.02, 0.001), (1.0, 0.3), (0.15, 0.03), (0.15, 0.001), (0.07, 0.2), (0.5, 0.01), (0.9999, 0.2999),
])
def test_interpolate(slew, load):
    assert liberty.interpolate(surface_table(), slew, load) == pytest.approx(surface(slew, load))


@pytest.mark.parametrize("slew, load, expect", [
    (0.02 * (1 - 1e-9), 0.03, "slew"),
    (1.0 * (1 + 1e-9), 0.03, "slew"),
    (0.15, 0.001 * (1 - 1e-9), "load"),
    (0.15, 0.3 * (1 + 1e-9), "load"),
], ids=["below-slews", "above-slews", "below-loads", "above-loads"])
def test_interpolate_outside(slew, load, expect):
    with pytest.raises(LibertyError, match=f"{expect} .* lies outside the table"):
        liberty.interpolate(surface_table(), slew, load)
