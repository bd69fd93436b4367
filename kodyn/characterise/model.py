"""Characterised figures of a cell at one corner."""

from dataclasses import dataclass, field


@dataclass
class Arc:
    """A timing arc with its tables; times in ns, energies in J."""

    pin: str
    related: str
    sense: str
    timing_type: str = "combinational"
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    tables: dict[str, list[list[float]]] = field(default_factory=dict)
    energy: dict[str, list[list[float]]] = field(default_factory=dict)


@dataclass
class Leakage:
    when: str
    power: float  # W


@dataclass
class Constraint:
    """A check of this pin against a related clock in ns, at one point or as a table.

    A table runs over this pin's slew (rows) and the related pin's slew (columns).
    """

    related: str
    timing_type: str
    table: str
    value: float = 0.0
    slews: list[float] = field(default_factory=list)
    related_slews: list[float] = field(default_factory=list)
    values: list[list[float]] = field(default_factory=list)


@dataclass
class Flop:
    """A state variable and its inverse, loaded from next_state on the rising edge of clocked_on."""

    state: str
    inverse: str
    clocked_on: str
    next_state: str


@dataclass
class InputPin:
    name: str
    rise_capacitance: float  # pF
    fall_capacitance: float  # pF
    max_transition: float  # ns
    clock: bool = False
    data: bool = False
    constraints: list[Constraint] = field(default_factory=list)
    # Energy of an edge that moves no output, per input slew, in J
    slews: list[float] = field(default_factory=list)
    hidden: dict[str, list[float]] = field(default_factory=dict)


@dataclass
class Result:
    cell: str
    kind: str
    area: float
    corner: str
    inputs: list[InputPin] = field(default_factory=list)
    # Output functions; an empty function is an output with no logic, such as a bias
    outputs: dict[str, str] = field(default_factory=dict)
    max_capacitance: dict[str, float] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)
    flops: list[Flop] = field(default_factory=list)
    leakage: list[Leakage] = field(default_factory=list)

    @property
    def worst_leakage(self) -> float:
        """The largest leakage over the measured states, in W."""
        if not self.leakage:
            raise ValueError(f"{self.cell} has no leakage state")
        return max(state.power for state in self.leakage)
