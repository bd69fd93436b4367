"""Liberty writer and reader."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from kodyn.characterise.cell import SUPPLIES
from kodyn.characterise.corners import Corner
from kodyn.characterise.model import Arc, Constraint, InputPin, Result

GENERATOR = "kodyn.characterise"
FLOP_NOTE = (
    "/* Flops: a setup or hold figure is the data edge at which clock to Q has grown by 10% over its value with"
    " the data edge far from the clock edge. A trial passes when Q and QN of the bit reach the captured level,"
    " cross their midpoint once, and switch within 1.1 times that value. Setup is the latest data edge before"
    " the clock that passes, hold the earliest return of the data after it, both between 50% points. A minimum"
    " pulse width is the shortest clock pulse that passes by the same rule. */"
)
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def library_name(corner: Corner) -> str:
    return f"kodyn_{corner.name}"


class Writer:
    def __init__(self, corner: Corner):
        self.corner = corner
        self.templates: dict[tuple, str] = {}
        self.hidden: dict[tuple, str] = {}
        self.constraints: dict[tuple, str] = {}
        self.lines: list[str] = []

    def template(self, arc: Arc) -> str:
        key = (tuple(arc.slews), tuple(arc.loads))
        if key not in self.templates:
            self.templates[key] = f"table_{len(arc.slews)}x{len(arc.loads)}_{len(self.templates) + 1}"
        return self.templates[key]

    def hidden_template(self, slews: list[float]) -> str:
        key = tuple(slews)
        if key not in self.hidden:
            self.hidden[key] = f"hidden_{len(slews)}_{len(self.hidden) + 1}"
        return self.hidden[key]

    def constraint_template(self, check: Constraint) -> str:
        key = (tuple(check.slews), tuple(check.related_slews))
        if key not in self.constraints:
            name = f"constraint_{len(check.slews)}x{len(check.related_slews)}_{len(self.constraints) + 1}"
            self.constraints[key] = name
        return self.constraints[key]

    def constraint(self, check: Constraint, indent: str) -> list[str]:
        if not check.values:
            return [f"{indent}{check.table} (scalar) {{", f'{indent}  values ("{number(check.value)}");', f"{indent}}}"]
        rows = ", \\\n".join(f'{indent}    "{numbers(row)}"' for row in check.values)
        return [
            f"{indent}{check.table} ({self.constraint_template(check)}) {{",
            f'{indent}  index_1 ("{numbers(check.slews)}");',
            f'{indent}  index_2 ("{numbers(check.related_slews)}");',
            f"{indent}  values ( \\",
            rows + " \\",
            f"{indent}  );",
            f"{indent}}}",
        ]

    def table(self, kind: str, template: str, arc: Arc, values: list[list[float]], indent: str) -> list[str]:
        rows = ", \\\n".join(f'{indent}    "{numbers(row)}"' for row in values)
        return [
            f"{indent}{kind} ({template}) {{",
            f'{indent}  index_1 ("{numbers(arc.slews)}");',
            f'{indent}  index_2 ("{numbers(arc.loads)}");',
            f"{indent}  values ( \\",
            rows + " \\",
            f"{indent}  );",
            f"{indent}}}",
        ]

    def input_pin(self, pin: InputPin) -> list[str]:
        lines = [f"    pin ({pin.name}) {{", "      direction : input;"]
        if pin.clock:
            lines.append("      clock : true;")
        if pin.data:
            lines.append("      nextstate_type : data;")
        lines += [
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {number(max(pin.rise_capacitance, pin.fall_capacitance))};",
            f"      rise_capacitance : {number(pin.rise_capacitance)};",
            f"      fall_capacitance : {number(pin.fall_capacitance)};",
            f"      max_transition : {number(pin.max_transition)};",
        ]
        if pin.hidden:
            template = self.hidden_template(pin.slews)
            lines.append("      internal_power () {")
            for kind, energies in pin.hidden.items():
                lines += [f"        {kind} ({template}) {{", f'          index_1 ("{numbers(pin.slews)}");',
                          f'          values ("{numbers(value * 1e12 for value in energies)}");', "        }"]
            lines.append("      }")
        # One timing group per related pin and check, holding its rise and fall constraints
        groups: dict[tuple[str, str], list[Constraint]] = {}
        for check in pin.constraints:
            groups.setdefault((check.related, check.timing_type), []).append(check)
        for (related, timing_type), checks in groups.items():
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
            for check in checks:
                lines += self.constraint(check, "        ")
            lines.append("      }")
        lines.append("    }")
        return lines

    def output_pin(self, result: Result, output: str, function: str) -> list[str]:
        lines = [f"    pin ({output}) {{", "      direction : output;", "      related_power_pin : VDD;",
                 "      related_ground_pin : VSS;"]
        if function:
            lines.append(f'      function : "{function}";')
        if output in result.max_capacitance:
            lines.append(f"      max_capacitance : {number(result.max_capacitance[output])};")
        for arc in (arc for arc in result.arcs if arc.pin == output):
            template = self.template(arc)
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
            for kind in (kind for kind in TIMING_TABLES if kind in arc.tables):
                lines += self.table(kind, template, arc, arc.tables[kind], "        ")
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            for kind in (kind for kind in ENERGY_TABLES if kind in arc.energy):
                energy = [[value * 1e12 for value in row] for row in arc.energy[kind]]
                lines += self.table(kind, template, arc, energy, "        ")
            lines.append("      }")
        lines.append("    }")
        return lines

    def cell(self, result: Result) -> list[str]:
        lines = [f"  cell ({result.cell}) {{", f"    area : {number(result.area)};"]
        if result.kind == "physical":
            lines.append("    dont_use : true;")
        lines.append(f"    cell_leakage_power : {number(result.worst_leakage * 1e12)};")
        for state in result.leakage:
            if state.when:
                lines += ["    leakage_power () {", f'      when : "{state.when}";',
                          f"      value : {number(state.power * 1e12)};", "    }"]
        for supply, kind in SUPPLIES.items():
            lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};", "    }"]
        for flop in result.flops:
            lines += [f"    ff ({flop.state}, {flop.inverse}) {{", f'      clocked_on : "{flop.clocked_on}";',
                      f'      next_state : "{flop.next_state}";', "    }"]
        for pin in result.inputs:
            lines += self.input_pin(pin)
        for output, function in result.outputs.items():
            lines += self.output_pin(result, output, function)
        lines.append("  }")
        return lines

    def write(self, results: list[Result]) -> str:
        corner = self.corner
        body = []
        for result in results:
            body += self.cell(result)
        head = [
            f"/* Generated by {GENERATOR} from the netlists that signoff extract writes. Do not edit. */",
            f"library ({library_name(corner)}) {{",
            '  comment : "kodyn cells for IHP SG13G2, characterised with ngspice after extraction";',
        ]
        if any(result.flops for result in results):
            head[1:1] = [FLOP_NOTE]
        head += [
            "  delay_model : table_lookup;",
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1uA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1pW";',
            "  capacitive_load_unit (1, pf);",
            "  input_threshold_pct_rise : 50;",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            "  nom_process : 1;",
            f"  nom_temperature : {number(corner.temp)};",
            f"  nom_voltage : {number(corner.vdd)};",
            f"  operating_conditions ({corner.name}) {{",
            "    process : 1;",
            f"    temperature : {number(corner.temp)};",
            f"    voltage : {number(corner.vdd)};",
            "  }",
            f"  default_operating_conditions : {corner.name};",
            f"  voltage_map (VDD, {number(corner.vdd)});",
            "  voltage_map (VSS, 0);",
        ]
        for (slews, related), name in self.constraints.items():
            head += [
                f"  lu_table_template ({name}) {{",
                "    variable_1 : constrained_pin_transition;",
                "    variable_2 : related_pin_transition;",
                f'    index_1 ("{numbers(slews)}");',
                f'    index_2 ("{numbers(related)}");',
                "  }",
            ]
        for slews, name in self.hidden.items():
            head += [f"  power_lut_template ({name}) {{", "    variable_1 : input_transition_time;",
                     f'    index_1 ("{numbers(slews)}");', "  }"]
        for (slews, loads), name in self.templates.items():
            for group in ("lu_table_template", "power_lut_template"):
                head += [
                    f"  {group} ({name}) {{",
                    "    variable_1 : input_net_transition;",
                    "    variable_2 : total_output_net_capacitance;",
                    f'    index_1 ("{numbers(slews)}");',
                    f'    index_2 ("{numbers(loads)}");',
                    "  }",
                ]
        return "\n".join(head + body + ["}"]) + "\n"


def write(corner: Corner, results: list[Result], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(Writer(corner).write(results))
    return path


# Reader

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


@dataclass
class Group:
    kind: str
    names: list[str]
    attributes: dict[str, object] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.names)}) has {len(found)} {what} groups, expected one")
        return found[0]


def lex(text: str) -> list[str]:
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"unreadable Liberty at line {line}")
        position = match.end()
        comment, string, continuation, symbol, word = match.groups()
        if string is not None:
            found.append(string)
        elif symbol is not None or word is not None:
            found.append(symbol or word)
    return found


def unquote(word: str) -> str:
    return word[1:-1] if word.startswith('"') else word


def parse(text: str) -> Group:
    items = lex(text)
    position = 0

    def expect(symbol: str):
        nonlocal position
        if position >= len(items) or items[position] != symbol:
            seen = items[position] if position < len(items) else "the end"
            raise LibertyError(f"expected {symbol!r} in Liberty, found {seen!r}")
        position += 1

    def statement(parent: Group):
        nonlocal position
        name = items[position]
        position += 1
        if position >= len(items):
            raise LibertyError(f"Liberty ends after {name!r}")
        if items[position] == ":":
            position += 1
            if position >= len(items):
                raise LibertyError(f"Liberty ends after {name!r} :")
            value = items[position]
            position += 1
            expect(";")
            parent.attributes[name] = unquote(value)
            return
        expect("(")
        arguments = []
        while position < len(items) and items[position] != ")":
            if items[position] != ",":
                arguments.append(unquote(items[position]))
            position += 1
        expect(")")
        if position < len(items) and items[position] == "{":
            position += 1
            group = Group(name, arguments)
            while position < len(items) and items[position] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes.setdefault(name, []).append(arguments)

    root = Group("root", [])
    while position < len(items):
        statement(root)
    return root.one("library")


def read(path: Path) -> Group:
    if not path.is_file():
        raise LibertyError(f"no Liberty {path}")
    return parse(path.read_text())


def values(text: str) -> list[float]:
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"a table holds no number: {text!r}") from error


@dataclass
class Table:
    slews: list[float]
    loads: list[float]
    values: list[list[float]]


def table(group: Group) -> Table:
    try:
        slews = values(group.attributes["index_1"][0][0])
        loads = values(group.attributes["index_2"][0][0])
        rows = [values(row) for row in group.attributes["values"][0]]
    except (KeyError, IndexError) as error:
        raise LibertyError(f"table {group.kind} lacks {error}") from error
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"table {group.kind} is not {len(slews)} by {len(loads)}")
    return Table(slews, loads, rows)


def scalar(group: Group) -> float:
    """The one value of a table on the scalar template."""
    if group.names != ["scalar"]:
        raise LibertyError(f"{group.kind} uses template {', '.join(group.names)}, not scalar")
    try:
        found = [values(row) for row in group.attributes["values"][0]]
    except (KeyError, IndexError) as error:
        raise LibertyError(f"{group.kind} lacks {error}") from error
    if [len(row) for row in found] != [1]:
        raise LibertyError(f"{group.kind} on the scalar template holds {sum(map(len, found))} values, not one")
    return found[0][0]


def timing_table(library: Group, cell: str, pin: str, related: str, kind: str) -> Table:
    pin_group = library.one("cell", cell).one("pin", pin)
    arcs = [group for group in pin_group.find("timing") if group.attributes.get("related_pin") == related]
    if len(arcs) != 1:
        raise LibertyError(f"{cell}: {len(arcs)} timing groups from {related} to {pin}, expected one")
    return table(arcs[0].one(kind))


def bracket(index: list[float], value: float, what: str) -> tuple[int, int, float]:
    """The two index points around a value and its share of the way between them; a value outside fails."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{what} {value} lies outside the table's {index[0]} to {index[-1]}")
    upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def interpolate(table: Table, slew: float, load: float) -> float:
    """Bilinear value inside the table, as OpenSTA reads it; a point outside fails."""
    row, next_row, across = bracket(table.slews, slew, "slew")
    column, next_column, along = bracket(table.loads, load, "load")
    low = table.values[row][column] * (1 - along) + table.values[row][next_column] * along
    high = table.values[next_row][column] * (1 - along) + table.values[next_row][next_column] * along
    return low * (1 - across) + high * across
