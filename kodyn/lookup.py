"""Liberty look-ups for the comparison pages."""

from kodyn.characterise import liberty
from kodyn.characterise.liberty import Group, LibertyError
from kodyn.characterise.logic import Function

# Units that the pages assume, as the reader returns them
UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "leakage_power_unit": "1pW",
    "capacitive_load_unit": [["1", "pf"]],
}
AXES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
}

# Setup and hold tables, data slew first
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")


class CompareError(ValueError):
    pass


def label(group: Group) -> str:
    return f"{group.kind} ({', '.join(group.names)})"


def attribute(group: Group, name: str) -> float:
    try:
        return float(group.attributes[name])
    except KeyError:
        raise CompareError(f"{label(group)} has no {name}") from None
    except (TypeError, ValueError):
        raise CompareError(f"{label(group)}: {name} is no number") from None


def check_units(library: Group, vdd: float):
    """Energy tables are then in pJ (V² times pF), which both libraries rely on."""
    for name, unit in UNITS.items():
        found = library.attributes.get(name)
        if isinstance(found, list):
            found = [[part.strip().lower() for part in entry] for entry in found]
        if found != unit:
            raise CompareError(f"library {library.names[0]}: {name} is {found!r}, expected {unit!r}")
    nominal = attribute(library, "nom_voltage")
    if abs(nominal - vdd) > 1e-6:
        raise CompareError(f"library {library.names[0]}: nom_voltage {nominal} V, but the corner has {vdd} V")


def one_dimensional(indices: list[float], values: list[float], point: float, axis: str) -> float:
    if len(indices) == 1:
        if point != indices[0]:
            raise LibertyError(f"{axis} {point} lies outside the table's one point {indices[0]}")
        return values[0]
    lower, upper, along = liberty.bracket(indices, point, axis)
    return values[lower] * (1 - along) + values[upper] * along


def bilinear(first: list[float], second: list[float], rows: list[list[float]], point: tuple[float, float],
             axes: tuple[str, str]) -> float:
    row, next_row, across = liberty.bracket(first, point[0], axes[0])
    column, next_column, along = liberty.bracket(second, point[1], axes[1])
    low = rows[row][column] * (1 - along) + rows[row][next_column] * along
    high = rows[next_row][column] * (1 - along) + rows[next_row][next_column] * along
    return low * (1 - across) + high * across


def table_rows(table: Group) -> list[list[float]]:
    if not table.names:
        raise CompareError(f"{table.kind} names no template")
    try:
        return [liberty.values(row) for row in table.attributes["values"][0]]
    except (KeyError, IndexError):
        raise CompareError(f"{table.kind} ({table.names[0]}) has no values") from None


def single(table: Group, rows: list[list[float]]) -> float:
    if len(rows) != 1 or len(rows[0]) != 1:
        raise CompareError(f"{table.kind} (scalar) holds more than one value")
    return rows[0][0]


def variables(template: Group) -> list[str]:
    found = []
    for number in (1, 2, 3):
        variable = template.attributes.get(f"variable_{number}")
        if variable is None:
            break
        found.append(variable)
    return found


def table_index(table: Group, template: Group, number: int) -> list[float]:
    """Indices from the table, else from its template."""
    for source in (table, template):
        if f"index_{number}" in source.attributes:
            return liberty.values(source.attributes[f"index_{number}"][0][0])
    raise CompareError(f"{table.kind} ({table.names[0]}) has no index_{number}")


def lookup(library: Group, table: Group, slew: float, load: float) -> float:
    """A table's value at one slew and load, with its axes taken from its template."""
    rows = table_rows(table)
    template_name = table.names[0]
    if template_name == "scalar":
        return single(table, rows)
    kind = "power_lut_template" if table.kind.endswith("_power") else "lu_table_template"
    template = library.one(kind, template_name)
    axes = []
    for variable in variables(template):
        if variable not in AXES:
            raise CompareError(f"{label(template)}: {variable} is neither slew nor load")
        axes.append(AXES[variable])
    point = {"slew": slew, "load": load}

    if len(axes) == 1:
        indices = table_index(table, template, 1)
        flat = [value for row in rows for value in row]
        if len(flat) != len(indices):
            raise CompareError(f"{table.kind} ({template_name}) holds {len(flat)} values for {len(indices)} indices")
        return one_dimensional(indices, flat, point[axes[0]], axes[0])
    if sorted(axes) != ["load", "slew"]:
        raise CompareError(f"{label(template)} has axes {axes}, expected slew and load")
    first, second = table_index(table, template, 1), table_index(table, template, 2)
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise CompareError(f"{table.kind} ({template_name}) is not {len(first)} by {len(second)}")
    return bilinear(first, second, rows, (point[axes[0]], point[axes[1]]), (axes[0], axes[1]))


def constraint_at(library: Group, table: Group, data_slew: float, clock_slew: float) -> float:
    """A setup or hold table's value at one data slew and one clock slew."""
    rows = table_rows(table)
    if table.names[0] == "scalar":
        return single(table, rows)
    template = library.one("lu_table_template", table.names[0])
    found = variables(template)
    if found != list(CONSTRAINT_AXES):
        raise CompareError(f"{label(template)} has variables {', '.join(found) or 'none'}, expected"
                           f" {CONSTRAINT_AXES[0]} (data slew) then {CONSTRAINT_AXES[1]} (clock slew)")
    first, second = table_index(table, template, 1), table_index(table, template, 2)
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise CompareError(f"{table.kind} ({table.names[0]}) is not {len(first)} by {len(second)}")
    return bilinear(first, second, rows, (data_slew, clock_slew), ("data slew", "clock slew"))


def pulse_width_at(library: Group, table: Group, clock_slew: float) -> float:
    """A min_pulse_width table's value at one clock slew, from a scalar or a table over the clock slew."""
    rows = table_rows(table)
    if table.names[0] == "scalar":
        return single(table, rows)
    template = library.one("lu_table_template", table.names[0])
    found = variables(template)
    if len(found) != 1 or found[0] not in CONSTRAINT_AXES:
        raise CompareError(f"{label(template)} has variables {', '.join(found) or 'none'}, expected one"
                           " transition of the clock pin")
    indices = table_index(table, template, 1)
    flat = [value for row in rows for value in row]
    if len(flat) != len(indices):
        raise CompareError(f"{table.kind} ({table.names[0]}) holds {len(flat)} values for {len(indices)} indices")
    return one_dimensional(indices, flat, clock_slew, "clock slew")


def leakage_at(cell: Group, values: dict[str, bool]) -> float:
    """Leakage in pW of the one state whose when string holds for these pin values."""
    matches = []
    for group in cell.find("leakage_power"):
        try:
            if Function(group.attributes["when"])(values):
                matches.append(float(group.attributes["value"]))
        except (KeyError, ValueError) as error:
            raise CompareError(f"{cell.names[0]}: unreadable leakage state ({error})") from error
    if len(matches) != 1:
        raise CompareError(f"{cell.names[0]}: {len(matches)} leakage states match {values}, expected one")
    return matches[0]
