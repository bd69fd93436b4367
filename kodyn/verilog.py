"""Verilog models with delays from Liberty."""

import argparse
import re
import sys
from pathlib import Path

from kodyn.characterise import corners, liberty
from kodyn.characterise.liberty import LibertyError, interpolate

ROOT = Path(__file__).resolve().parent.parent

# Operating point of the specify delays
SLEW_NS = 0.05
LOAD_PF = 0.01


class VerilogError(ValueError):
    pass


EDGES = {"rise": "posedge", "fall": "negedge"}
CHECKS = {"setup_rising": "posedge", "setup_falling": "negedge"}
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")


def flop_data(group: liberty.Group) -> dict[str, tuple[str, str]]:
    """Each flop state variable with its data pin and the polarity of an output that reads it."""
    found = {}
    for flop in group.find("ff"):
        if len(flop.names) != 2 or "next_state" not in flop.attributes:
            raise VerilogError(f"{group.names[0]}: an ff group needs two state names and a next_state")
        state, inverse = flop.names
        found[state] = (flop.attributes["next_state"], "+")
        found[inverse] = (flop.attributes["next_state"], "-")
    return found


def path_lines(cell: str, pin: str, timing: liberty.Group, function: str = "",
               flops: dict[str, tuple[str, str]] | None = None) -> list[str]:
    """Path delays of one output timing group."""
    kind = timing.attributes.get("timing_type", "combinational")
    related = timing.attributes.get("related_pin")
    if related is None:
        raise VerilogError(f"{cell}: a timing group of {pin} has no related_pin")
    delays = {way: interpolate(liberty.table(timing.one(f"cell_{way}")), SLEW_NS, LOAD_PF)
              for way in EDGES if timing.find(f"cell_{way}")}
    if kind == "rising_edge":
        if list(delays) != list(EDGES):
            raise VerilogError(f"{cell}: rising_edge arc from {related} to {pin} must hold cell_rise and cell_fall")
        if function not in (flops or {}):
            raise VerilogError(f"{cell}: the rising_edge arc of {pin} reads {function!r}, which is no flop state of the cell")
        data, sign = flops[function]
        return [f"    (posedge {related} => ({pin} {sign}: {data})) = ({delays['rise']:.3f}, {delays['fall']:.3f});"]
    if kind == "combinational":
        if list(delays) != list(EDGES):
            raise VerilogError(f"{cell}: combinational arc from {related} to {pin} must hold cell_rise and cell_fall")
        return [f"    ({related} => {pin}) = ({delays['rise']:.3f}, {delays['fall']:.3f});"]

    # A one-edge arc is an edge-sensitive path, since the other edge is not allowed
    for way, edge in EDGES.items():
        if kind == f"combinational_{way}":
            if list(delays) != [way]:
                raise VerilogError(f"{cell}: {kind} arc from {related} to {pin} must hold cell_{way} alone")
            return [f"    ({edge} {related} => ({pin} : {related})) = {delays[way]:.3f};"]
    raise VerilogError(f"{cell}: timing type {kind} has no specify form yet")


def check_lines(cell: str, pin: str, timing: liberty.Group) -> list[str]:
    """Timing checks of one input timing group, taken from scalar constraints."""
    kind = timing.attributes.get("timing_type")
    related = timing.attributes.get("related_pin")
    if kind not in CHECKS or related is None:
        raise VerilogError(f"{cell}: input {pin} has a timing group of type {kind} from {related}, with no specify form")
    lines = []
    for way, edge in EDGES.items():
        for group in timing.find(f"{way}_constraint"):
            value = liberty.scalar(group)
            lines.append(f"    $setup({edge} {pin}, {CHECKS[kind]} {related}, {value:.3f});")
    if not lines:
        raise VerilogError(f"{cell}: the {kind} group of {pin} holds no constraint")
    return lines


def constraint_value(library: liberty.Group, cell: str, pin: str, group: liberty.Group) -> float:
    """A constraint table at the specify slews, data slew first as its template says."""
    template = group.names[0] if group.names else ""
    axes = library.find("lu_table_template", template)
    if len(axes) != 1 or tuple(axes[0].attributes.get(f"variable_{number}") for number in (1, 2)) != CONSTRAINT_AXES:
        raise VerilogError(f"{cell}: the {group.kind} of {pin} needs a template over {' and '.join(CONSTRAINT_AXES)}")
    return interpolate(liberty.table(group), SLEW_NS, SLEW_NS)


def flop_checks(library: liberty.Group, cell: str, pin: str, groups: dict[str, liberty.Group]) -> list[str]:
    """Setup and hold of a data pin as one $setuphold per data edge."""
    if set(groups) != {"setup_rising", "hold_rising"}:
        raise VerilogError(f"{cell}: {pin} has {', '.join(sorted(groups))}, but a flop input needs setup_rising"
                           " and hold_rising")
    related = {group.attributes.get("related_pin") for group in groups.values()}
    if len(related) != 1 or None in related:
        raise VerilogError(f"{cell}: setup and hold of {pin} must name one related pin")
    clock = related.pop()
    lines = []
    for way, edge in EDGES.items():
        values = []
        for kind in ("setup_rising", "hold_rising"):
            found = groups[kind].find(f"{way}_constraint")
            if len(found) != 1:
                raise VerilogError(f"{cell}: the {kind} group of {pin} holds no {way}_constraint")
            values.append(constraint_value(library, cell, pin, found[0]))
        lines.append(f"    $setuphold(posedge {clock}, {edge} {pin}, {values[0]:.3f}, {values[1]:.3f});")
    return lines


def width_lines(cell: str, pin: str, timing: liberty.Group) -> list[str]:
    lines = []
    for way, edge in EDGES.items():
        for group in timing.find(f"{way}_constraint"):
            lines.append(f"    $width({edge} {pin}, {liberty.scalar(group):.3f});")
    if not lines:
        raise VerilogError(f"{cell}: the min_pulse_width group of {pin} holds no constraint")
    return lines


def specify(library: liberty.Group, cell: str) -> list[str]:
    """Specify lines for every arc and check of the cell."""
    group = library.one("cell", cell)
    flops = flop_data(group)
    paths, checks, widths = [], [], []
    for pin in group.find("pin"):
        name = pin.names[0]
        if pin.attributes.get("direction") == "output":
            for timing in pin.find("timing"):
                paths += path_lines(cell, name, timing, pin.attributes.get("function", ""), flops)
            continue
        sequential = {}
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type")
            if kind == "min_pulse_width":
                widths += width_lines(cell, name, timing)
            elif kind in ("setup_rising", "hold_rising") and flops:
                if kind in sequential:
                    raise VerilogError(f"{cell}: {name} has two {kind} groups")
                sequential[kind] = timing
            else:
                checks += check_lines(cell, name, timing)
        if sequential:
            checks += flop_checks(library, cell, name, sequential)
    return paths + checks + widths


def model(cell: str, source: Path, library: liberty.Group, library_name: str, timed: bool = True) -> str:
    """The functional model with a specify block, or with none for a cell that has no Liberty yet."""
    if not source.is_file():
        raise VerilogError(f"no functional model {source}")
    text = source.read_text()
    if not re.search(rf"^module\s+{re.escape(cell)}\b", text, re.MULTILINE):
        raise VerilogError(f"{source} has no module {cell}")
    if len(re.findall(r"^endmodule\b", text, re.MULTILINE)) != 1:
        raise VerilogError(f"{source} must hold exactly one endmodule")
    if re.search(r"\bspecify\b", text):
        raise VerilogError(f"{source} already has a specify block")
    names = [group.names[0] for group in library.find("cell")]
    if not timed:
        if cell in names:
            raise VerilogError(f"{cell} has Liberty in {library_name}, so its model must be timed")
        body = text
        head = f"// Generated by kodyn.verilog from {cell}.v. {cell} has no Liberty yet, so the model has no specify block. Do not edit.\n"
        return head + body
    paths = specify(library, cell)
    block = ""
    if paths:
        block = (
            f"\n  // Generated delays at {SLEW_NS * 1000:g} ps input slew and {LOAD_PF * 1000:g} fF load,"
            f" from {library_name}\n  specify\n" + "\n".join(paths) + "\n  endspecify\n"
        )
    body = re.sub(r"^endmodule\b", lambda match: block + "endmodule", text, flags=re.MULTILINE)
    head = f"// Generated by kodyn.verilog from {cell}.v and {library_name}. Do not edit.\n"
    return head + body


def main() -> int:
    parser = argparse.ArgumentParser(prog="python -m kodyn.verilog", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--untimed", nargs="*", default=[], help="cells with no Liberty yet")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "verilog")
    arguments = parser.parse_args()

    typical = corners.pick([corners.LIBERTY[0]])[0]
    name = liberty.library_name(typical)
    try:
        library = liberty.read(arguments.lib / f"{name}.lib")
        arguments.output.mkdir(parents=True, exist_ok=True)
        for cell in arguments.cells + arguments.untimed:
            timed = cell not in arguments.untimed
            text = model(cell, ROOT / "cells" / cell / f"{cell}.v", library, name, timed)
            path = arguments.output / f"{cell}.v"
            path.write_text(text)
            print(f"verilog: {cell} -> {path}", flush=True)
    except (LibertyError, VerilogError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
