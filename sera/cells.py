import re
from dataclasses import dataclass, field
from typing import Callable

from . import circuits, layout
from .circuits import Circuit, core_strips, inverter, mirror_core, pair
from .frame import FRAME

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
TOKEN = re.compile(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[A-Za-z_][A-Za-z0-9_$]*|\d+")

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "signal"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is not one of {', '.join(DIRECTIONS)}")
        if self.use not in USES:
            raise ValueError(f"port {self.name}: use {self.use!r} is not one of {', '.join(USES)}")


SUPPLIES = (Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"),
            Port("VNW", "inout", "power"), Port("VPW", "inout", "ground"))


def check_functions(cell, inputs, outputs, functions):
    if set(functions) != set(outputs):
        raise ValueError(f"{cell}: functions given for {sorted(functions)} but the outputs are {sorted(outputs)}")
    for output, expression in functions.items():
        names = {token for token in TOKEN.findall(expression) if IDENTIFIER.fullmatch(token)}
        unknown = names - set(inputs)
        if unknown:
            raise ValueError(f"{cell}: {output} uses {', '.join(sorted(unknown))}, which are not inputs")


# layout builders

def draw_slice(cell, circuit, pitch, cache):
    drawn = layout.SliceLayout(cell, circuit, pitch, cache)
    canvas = drawn.draw()
    canvas.landings = drawn.landings()
    return canvas, drawn.ahead


def draw_endcap(cell, circuit, pitch, cache):
    return layout.endcap(cell.name, cell.sites * FRAME.site_width), []


def draw_spacer(cell, circuit, pitch, cache):
    return layout.spacer(cell.name, round(cell.sites * FRAME.site_width, 3)), []


def draw_biasfeed(cell, circuit, pitch, cache):
    return layout.biasfeed(cell.name, round(cell.sites * FRAME.site_width, 3)), []


@dataclass(frozen=True, eq=False)
class Kind:
    """Ports, logic and builders of one kind of cell, shared by all its drives."""
    name: str
    inputs: tuple
    outputs: tuple
    # output: Verilog expression over the inputs
    functions: dict
    # signal pin: Metal2 end column, negative from the right edge
    columns: dict
    # fills the devices of a Circuit: (circuit, drive, fingers, sizing)
    circuit: Callable = None
    # (record, circuit, pitch, device cache) -> (canvas, nets routed ahead of the carry nets)
    draw: Callable = draw_slice
    supplies: tuple = SUPPLIES
    bias: tuple = ("VNW", "VPW")
    carry_in: str = None
    carry_out: str = None
    # output: the other output whose load changes its delay
    related_output: dict = field(default_factory=dict)
    # the name ends in the drive
    sized: bool = True
    # width of its own in sites; a slice takes the pitch
    sites: int = None
    # takes whole slice pitches; otherwise the least width in sites that holds it
    pitched: bool = False
    # end columns at the right edge for pins; none lets the devices run up to the iso margin
    right_columns: int = 3
    # carry nets routed first keep the Metal3 rows beside them free
    shield_carry: bool = True
    # spare columns of a cell drawn wider than it needs go between its runs
    spread: bool = False
    # outputs whose delays no other output's load moves; their tables are swept together
    paired_loads: bool = False
    lef_class: str = "CORE"
    # what the cell does, in one line
    about: str = ""

    def __post_init__(self):
        signals = list(self.inputs) + list(self.outputs)
        names = signals + [port.name for port in self.supplies]
        for name in names:
            if not IDENTIFIER.fullmatch(name):
                raise ValueError(f"{self.name}: port {name!r} is not a Verilog identifier")
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ValueError(f"{self.name}: port {', '.join(twice)} appears twice")
        check_functions(self.name, self.inputs, self.outputs, self.functions)
        if set(self.columns) != set(signals):
            raise ValueError(f"{self.name}: pin columns given for {sorted(self.columns)} "
                             f"but the signal pins are {sorted(signals)}")
        if len(set(self.columns.values())) != len(self.columns):
            raise ValueError(f"{self.name}: two pins share a column in {self.columns}")
        if self.carry_in not in (None, *self.inputs):
            raise ValueError(f"{self.name}: carry in {self.carry_in} is not an input")
        if self.carry_out not in (None, *self.outputs):
            raise ValueError(f"{self.name}: carry out {self.carry_out} is not an output")
        for output, other in self.related_output.items():
            if output not in self.outputs or other not in self.outputs:
                raise ValueError(f"{self.name}: related outputs {output} and {other} are not both outputs")
        unknown = set(self.bias) - {port.name for port in self.supplies}
        if unknown:
            raise ValueError(f"{self.name}: bias pin {', '.join(sorted(unknown))} is not a supply")


@dataclass(frozen=True)
class Record:
    """One cell: a kind at a drive."""
    definition: Kind
    drive: int = 1

    @property
    def name(self):
        return f"{self.kind}_{self.drive}" if self.definition.sized else self.kind

    @property
    def kind(self):
        return self.definition.name

    @property
    def inputs(self):
        return list(self.definition.inputs)

    @property
    def outputs(self):
        return list(self.definition.outputs)

    @property
    def supplies(self):
        return [port.name for port in self.definition.supplies]

    @property
    def ports(self):
        return ([Port(name, "input") for name in self.inputs] + [Port(name, "output") for name in self.outputs]
                + list(self.definition.supplies))

    @property
    def functions(self):
        return {output: self.definition.functions[output] for output in self.outputs}

    @property
    def columns(self):
        return dict(self.definition.columns)

    @property
    def carry_in(self):
        return self.definition.carry_in

    @property
    def carry_out(self):
        return self.definition.carry_out

    @property
    def related_output(self):
        return dict(self.definition.related_output)

    @property
    def bias(self):
        return tuple(self.definition.bias)

    @property
    def has_logic(self):
        return bool(self.definition.functions)

    @property
    def sites(self):
        return self.definition.sites

    @property
    def lef_class(self):
        return self.definition.lef_class

    @property
    def pitched(self):
        return self.definition.pitched

    @property
    def right_columns(self):
        return self.definition.right_columns

    @property
    def shield_carry(self):
        return self.definition.shield_carry

    @property
    def spread(self):
        return self.definition.spread

    @property
    def paired_loads(self):
        return self.definition.paired_loads

    def circuit(self, fingers=None, size=None):
        """Circuit at this drive; fingers sets the carry stage's count."""
        circuit = Circuit(self.name, self.inputs, self.outputs, supplies=tuple(self.supplies))
        if self.definition.circuit is not None:
            self.definition.circuit(circuit, self.drive, fingers, size or circuits.SIZING)
            missing = set(self.inputs + self.outputs) - circuit.nets()
            if missing:
                raise ValueError(f"{self.name}: no device on port {', '.join(sorted(missing))}")
        return circuit

    def draw(self, circuit, pitch, cache):
        return self.definition.draw(self, circuit, pitch, cache)


# circuit builders

def carry_fingers(drive, fingers, size):
    """Fingers of the ripple pairs and of the generate pairs; a count given sets both."""
    generate = size.generate[2] * drive if fingers is None else None
    return fingers or size.carry_fingers * drive, generate


def mirror_slice(circuit, drive, fingers, size):
    fingers, generate = carry_fingers(drive, fingers, size)
    core = mirror_core("A", "B", "CI", "SB", "COB", size=size, fingers=fingers, generate_fingers=generate,
                       sum_fingers=drive)
    outputs = [inverter("13", "SB", "S", size, drive),
               inverter("14", "COB", "CO", size, drive, size.carry_inverter)]
    circuit.columns = core + outputs
    split = size.carry_inverter != (size.inverter_n, size.inverter_p)
    circuit.order = core_strips(core, size) + ([[outputs[0]], [outputs[1]]] if split else [outputs])
    circuit.carry_stage = "COB"


def even_slice(circuit, drive, fingers, size):
    fingers, generate = carry_fingers(drive, fingers, size)
    core = mirror_core("A", "B", "CI", "SB", "CON", size=size, fingers=fingers, generate_fingers=generate,
                       sum_fingers=drive)
    output = [inverter("13", "SB", "S", size, drive)]
    circuit.columns = core + output
    circuit.order = core_strips(core, size) + [output]
    circuit.carry_stage = "CON"


def odd_slice(circuit, drive, fingers, size):
    fingers, generate = carry_fingers(drive, fingers, size)
    # self-dual core: fed with inverted operands and carry it gives true S and CO
    inputs = [inverter("13", "A", "AN", size, drive), inverter("14", "B", "BN", size, drive)]
    core = mirror_core("AN", "BN", "CIN", "S", "CO", size=size, fingers=fingers, generate_fingers=generate,
                       sum_fingers=drive)
    circuit.columns = inputs + core
    circuit.order = [inputs] + core_strips(core, size)
    circuit.carry_stage = "CO"


def minterm_slice(circuit, drive, fingers, size):
    # every device at the unit width: the lecture's circuit carries no sizes
    n, p = MINTERM_UNIT[0] * drive, MINTERM_UNIT[1] * drive
    unit = lambda name, gate, n_drain, n_source, p_drain, p_source: pair(
        name, gate, n_drain, n_source, p_drain, p_source, n, p, drive)
    inputs = [unit("14", "A", "AN", "VSS", "AN", "VDD"), unit("15", "B", "BN", "VSS", "BN", "VDD"),
              unit("16", "CI", "CN", "VSS", "CN", "VDD")]
    # carry: the mirror carry stage fed with inverted inputs gives CO true
    carry = [unit("1", "AN", "CO", "nc1", "CO", "pc1"), unit("2", "BN", "nc1", "VSS", "pc1", "VDD"),
             unit("3", "CN", "CO", "nc2", "CO", "pc2"), unit("4", "AN", "nc2", "VSS", "pc2", "VDD"),
             unit("5", "BN", "nc2", "VSS", "pc2", "VDD")]
    # sum: the four minterms of S = 0 in the pull-down, the same tree in the pull-up
    tree = [unit("6", "CI", "S", "nx1", "S", "px1"), unit("7", "CN", "S", "nx2", "S", "px2"),
            unit("8", "BN", "nx2", "np", "px2", "pp"), unit("9", "B", "nx2", "nq", "px2", "pq"),
            unit("10", "B", "nx1", "np", "px1", "pp"), unit("11", "BN", "nx1", "nq", "px1", "pq"),
            unit("12", "AN", "np", "VSS", "pp", "VDD"), unit("13", "A", "nq", "VSS", "pq", "VDD")]
    circuit.columns = inputs + carry + tree
    # four runs, the least for the eight odd nodes of the n network; most such splits leave the router
    # short of a track at 15.84 um, and this one routes there at the first attempt
    circuit.order = [[tree[index] for index in (5, 4, 2, 3, 7)] + [inputs[0]], [tree[6], inputs[1]], tree[:2],
                     [inputs[2]] + [carry[index] for index in (4, 3, 1, 0, 2)]]
    circuit.carry_stage = "CO"


def half_adder(circuit, drive, fingers, size):
    scaled = lambda name, gate, nets, n, p: pair(name, gate, *nets, n * drive, p * drive, drive)
    circuit.columns = [
        # n1 = ~(A | B)
        scaled("1", "A", ("N1", "VSS", "N1", "pn1"), *HALF_ADDER["nor"]),
        scaled("2", "B", ("N1", "VSS", "pn1", "VDD"), *HALF_ADDER["nor"]),
        # S = ~(A & B | n1)
        scaled("3", "A", ("S", "ns1", "ps1", "VDD"), *HALF_ADDER["xor"]),
        scaled("4", "B", ("ns1", "VSS", "ps1", "VDD"), *HALF_ADDER["xor"]),
        scaled("5", "N1", ("S", "VSS", "S", "ps1"), *HALF_ADDER["xor"]),
        # CO = A & B
        scaled("6", "A", ("CON", "na1", "CON", "VDD"), *HALF_ADDER["nand"]),
        scaled("7", "B", ("na1", "VSS", "CON", "VDD"), *HALF_ADDER["nand"]),
        scaled("8", "CON", ("CO", "VSS", "CO", "VDD"), *HALF_ADDER["inverter"]),
    ]
    columns = circuit.columns
    circuit.order = [columns[0:2], columns[2:5], columns[5:7], columns[7:8]]


def single_inverter(circuit, drive, fingers, size):
    circuit.columns = [inverter("1", "A", "Y", size, drive)]
    circuit.order = [circuit.columns]


# unit (nmos, pmos) width of the 32-transistor reference, um
MINTERM_UNIT = (0.74, 1.12)

# (nmos, pmos) widths of the half adder's gates at drive 1, um; both outputs drive as a 0.5/1.0 inverter
HALF_ADDER = {"nor": (0.4, 0.8), "xor": (1.0, 2.0), "nand": (1.0, 1.0), "inverter": (0.5, 1.0)}


# cells

MIRROR = Kind(
    "sera_fa_mirror", ("A", "B", "CI"), ("S", "CO"),
    {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    {"CI": 0, "A": 2, "B": -3, "S": -2, "CO": -1},
    mirror_slice, carry_in="CI", carry_out="CO", pitched=True, spread=True, paired_loads=True,
    about="Full adder with true sum and carry outputs, each restored by an output inverter.")

MINTERM = Kind(
    "sera_fa_minterm", ("A", "B", "CI"), ("S", "CO"),
    {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"},
    {"CI": 0, "A": 2, "B": -3, "S": -2, "CO": -1},
    minterm_slice, carry_in="CI", carry_out="CO", shield_carry=False,
    about="32-transistor sum-of-minterms full adder, the reference that the mirror slice improves on.")

HALF = Kind(
    "sera_ha", ("A", "B"), ("S", "CO"),
    {"S": "A ^ B", "CO": "A & B"},
    {"A": 2, "B": -3, "S": -2, "CO": -1},
    half_adder, paired_loads=True,
    about="Half adder with a static complementary XOR sum and an AND carry.")

INVERTER = Kind(
    "sera_inv", ("A",), ("Y",), {"Y": "~A"}, {"A": 0, "Y": 2},
    single_inverter, right_columns=0,
    about="Inverter in the slice frame, with its own VPW and VNW.")

EVEN = Kind(
    "sera_fa_even", ("A", "B", "CI"), ("S", "CON"),
    {"S": "A ^ B ^ CI", "CON": "~((A & B) | (CI & (A ^ B)))"},
    {"CI": 0, "A": 2, "B": -3, "S": -2, "CON": -1},
    even_slice, carry_in="CI", carry_out="CON", related_output={"S": "CON"}, pitched=True, spread=True,
    about="Full adder with a true sum and an inverted carry out, the even bit of an alternating carry chain.")

ODD = Kind(
    "sera_fa_odd", ("A", "B", "CIN"), ("S", "CO"),
    {"S": "A ^ B ^ ~CIN", "CO": "(A & B) | (~CIN & (A ^ B))"},
    {"CIN": 0, "A": 2, "B": -3, "S": -2, "CO": -1},
    odd_slice, carry_in="CIN", carry_out="CO", related_output={"S": "CO"}, pitched=True, spread=True,
    about="Full adder with an inverted carry in and true sum and carry, the odd bit of an alternating carry chain.")

END_CAP = Kind(
    "sera_endcap", (), (), {}, {}, draw=draw_endcap, supplies=SUPPLIES[:3], bias=("VNW",),
    sized=False, sites=FRAME.endcap_sites, lef_class="CORE WELLTAP",
    about="End cap that closes a row of slices, with a substrate tie on its outer side and the n-well tie.")

SPACERS = tuple(
    Kind(f"sera_spacer_{sites}", (), (), {}, {}, draw=draw_spacer, supplies=SUPPLIES[:3], bias=("VNW",),
         sized=False, sites=sites, lef_class="CORE SPACER",
         about=f"Spacer of {sites} site{'s' if sites > 1 else ''} that fills a gap in a row and carries its wells, rails and VNW strap across.")
    for sites in (1, 2, 4))

BIAS_FEED = Kind(
    "sera_biasfeed", (), (), {}, {}, draw=draw_biasfeed, sized=False, sites=FRAME.biasfeed_sites,
    about="Bias feed that brings VPW and VNW down from Metal5 lines to its own iso well and to the row's VNW strap.")

KINDS = {kind.name: kind for kind in (MIRROR, EVEN, ODD, MINTERM, HALF, INVERTER, END_CAP, *SPACERS, BIAS_FEED)}

# the library as built by default; the central slices set the pitch at the build's drive
SLICE_KINDS = (MIRROR.name, EVEN.name, ODD.name)
ENDCAP = END_CAP.name
SPACER_CELLS = tuple(kind.name for kind in SPACERS)
BIASFEED = BIAS_FEED.name
SLICES = tuple(f"{kind}_1" for kind in SLICE_KINDS)
LOGIC_CELLS = SLICES + ("sera_fa_mirror_2", "sera_fa_minterm_1", "sera_ha_1", "sera_inv_1")
CELLS = LOGIC_CELLS + (ENDCAP,) + SPACER_CELLS + (BIASFEED,)


def cell_name(kind, drive=1):
    sized = KINDS[kind].sized if kind in KINDS else True
    return f"{kind}_{drive}" if sized else kind


def parse_name(name):
    """(kind, drive) of a cell name; the names of sized kinds end in their drive."""
    if name in KINDS and not KINDS[name].sized:
        return name, 1
    kind, _, drive = name.rpartition("_")
    if kind not in KINDS or not KINDS[kind].sized or not drive.isdigit() or int(drive) < 1:
        raise ValueError(f"unknown cell '{name}'; known cells: {', '.join(CELLS)}, or a slice at another drive")
    return kind, int(drive)


def record(name):
    kind, drive = parse_name(name)
    return Record(KINDS[kind], drive)
