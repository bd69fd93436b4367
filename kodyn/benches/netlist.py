"""Subcircuit reading and surgery for benches."""

import re
from dataclasses import dataclass, field

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text: str) -> float:
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"{text!r} is no number")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


@dataclass
class Device:
    """A kit MOSFET as drain, gate, source and bulk, in the case the netlist gives."""

    name: str
    kind: str
    nodes: list[str]
    model: str
    parameters: dict[str, str]

    @property
    def gate(self) -> str:
        return self.nodes[1]

    @property
    def diffusions(self) -> set[str]:
        return {self.nodes[0].lower(), self.nodes[2].lower()}

    @property
    def width(self) -> float:
        """Total width in um, fingers and multiplier included."""
        try:
            return value(self.parameters["w"]) * value(self.parameters.get("m", "1")) * 1e6
        except KeyError:
            raise NetlistError(f"{self.name} has no width") from None

    @property
    def length(self) -> float:
        try:
            return value(self.parameters["l"]) * 1e6
        except KeyError:
            raise NetlistError(f"{self.name} has no length") from None

    def between(self, one: str, other: str) -> bool:
        return self.diffusions == {one.lower(), other.lower()}

    def text(self) -> str:
        prefix = "" if self.name[0] in "xX" else "X"
        words = [prefix + self.name, *self.nodes, self.model]
        return " ".join(words + [f"{key}={number}" for key, number in self.parameters.items()])


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list = field(default_factory=list)

    @property
    def devices(self) -> list[Device]:
        return [element for element in self.elements if isinstance(element, Device)]

    def nets(self) -> set[str]:
        """Every node name in lower case, ports included."""
        found = {port.lower() for port in self.ports}
        for element in self.elements:
            if isinstance(element, Device):
                found.update(node.lower() for node in element.nodes)
            else:
                found.update(word.lower() for word in element_nodes(element))
        return found

    def has(self, net: str) -> bool:
        return net.lower() in self.nets()

    def text(self, name: str | None = None, ports: list[str] = ()) -> str:
        lines = [f".subckt {name or self.name} {' '.join([*self.ports, *ports])}"]
        lines += [element.text() if isinstance(element, Device) else element for element in self.elements]
        lines.append(f".ends {name or self.name}")
        return "\n".join(lines) + "\n"


def element_nodes(line: str) -> list[str]:
    """The nodes of a two-terminal element line (R, C, L, V, I); other lines give none."""
    words = line.split()
    if len(words) >= 3 and words[0][0].lower() in "rclvi":
        return words[1:3]
    return []


def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    lines = []
    for line in joined.splitlines():
        line = re.sub(r"(\s\$\s.*|;.*)$", "", line).strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def device(line: str) -> Device | None:
    """A kit MOSFET written as an X line (ngspice) or an M line (CDL)."""
    words = line.split()
    if words[0][0] not in "xXmM":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or positional[-1].lower() not in MODELS:
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, number = word.partition("=")
            parameters[key.lower()] = number
    model = positional[-1]
    return Device(words[0], MODELS[model.lower()], positional[:4], model, parameters)


def read(text: str, name: str) -> Subcircuit:
    lines = logical_lines(text)
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"no .subckt {name}")
    subcircuit = Subcircuit(name, lines[start].split()[2:])
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            return subcircuit
        if re.match(r"\.subckt\b", line, re.IGNORECASE):
            raise NetlistError(f".subckt {name} holds another .subckt; a flat netlist is expected")
        if line[0] in "xX" and device(line) is None:
            raise NetlistError(f"{name}: {line.split()[0]} is no kit MOSFET; a flat netlist is expected")
        subcircuit.elements.append(device(line) or line)
    raise NetlistError(f".subckt {name} has no .ends")


def for_ngspice(text: str) -> str:
    """A CDL with its M lines written as X lines, since the kit's MOSFETs are subcircuits in ngspice."""
    lines = []
    for line in logical_lines(text):
        found = device(line)
        lines.append(found.text() if found is not None and line[0] in "mM" else line)
    return "\n".join(lines) + "\n"


def rewire(found: Device, old: str, new: str, terminals=(0, 2)) -> None:
    """Move the given terminals of a device from net old to net new."""
    moved = False
    for index in terminals:
        if found.nodes[index].lower() == old.lower():
            found.nodes[index] = new
            moved = True
    if not moved:
        raise NetlistError(f"{found.name} has no terminal on {old}")


# Name bus bits for ngspice

BUS_BIT = re.compile(r"(?<![\w\[\]])([A-Za-z_][\w.$#]*)\[(\d+)\]")


def bus_name(name: str) -> str:
    """A bus bit name[k] as name_k_, since ngspice reads no brackets in v(); other names stay."""
    renamed = BUS_BIT.sub(r"\1_\2_", name)
    if "[" in renamed or "]" in renamed:
        raise NetlistError(f"{name!r} is neither a plain name nor a bus bit name[k]")
    return renamed


def bus_names(text: str) -> str:
    """The netlist with every bus bit name[k] written name_k_, comment lines as they are.

    A new name that the netlist already holds would join two nets, so it fails, and so does a bracket left over.
    """
    lines = text.splitlines()
    body = [line for line in lines if not line.lstrip().startswith("*")]
    taken = {word.lower() for line in body for word in re.split(r"[\s=()]+", line) if word}
    clashes = sorted({f"{stem}_{index}_" for line in body for stem, index in BUS_BIT.findall(line)
                      if f"{stem}_{index}_".lower() in taken})
    if clashes:
        raise NetlistError(f"renaming brackets would join nets: the netlist already has {', '.join(clashes)}")
    renamed = [line if line.lstrip().startswith("*") else BUS_BIT.sub(r"\1_\2_", line) for line in lines]
    left = [line for line in logical_lines("\n".join(renamed)) if "[" in line or "]" in line]
    if left:
        raise NetlistError(f"a bracket that no renaming reaches is left in: {left[0][:80]}")
    return "\n".join(renamed) + "\n"
