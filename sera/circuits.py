from dataclasses import dataclass, field

from .devices import Device


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float  # total, um
    fingers: int = 1

    @property
    def bulk(self):
        return "VPW" if self.kind == "nmos" else "VNW"

    def device(self):
        return Device(self.kind, round(self.width / self.fingers, 3), 0.13, self.fingers)


@dataclass
class Circuit:
    name: str
    inputs: list
    outputs: list
    columns: list = field(default_factory=list)  # (nmos, pmos) pairs sharing one gate
    supplies: tuple = ("VDD", "VSS", "VNW", "VPW")
    order: list = None  # runs of columns, left to right, that share diffusion
    carry_stage: str = None  # output net of the carry stage

    @property
    def strips(self):
        return self.order if self.order is not None else [[pair] for pair in self.columns]

    @property
    def ports(self):
        return self.inputs + self.outputs + list(self.supplies)

    def transistors(self):
        return [device for pair in self.columns for device in pair]

    def nets(self):
        names = set()
        for t in self.transistors():
            names |= {t.drain, t.gate, t.source}
        return names


@dataclass(frozen=True)
class Sizing:
    """Device widths per finger, um, and finger counts at drive 1."""
    # pairs 3, 4 and 5, on the ripple path
    carry_n: float = 1.48
    carry_p: float = 2.6
    carry_fingers: int = 1
    # pairs 1 and 2, which only generate or kill the carry; default as the ripple pairs
    generate_n: float = None
    generate_p: float = None
    generate_fingers: int = None
    # pairs 7, 8, 10 and 11, driven by A and B
    sum_n: float = 0.4
    sum_p: float = 0.5
    # pairs 6, 9 and 12, whose gates load the carry nets; default as the other sum pairs
    sum_carry_n: float = 0.3
    sum_carry_p: float = 0.3
    inverter_n: float = 1.0
    inverter_p: float = 2.0
    # pair 14 of the mirror slice, which drives the next slice's carry in; default as the other inverters
    carry_inverter_n: float = None
    carry_inverter_p: float = None

    @property
    def generate(self):
        """(nmos, pmos, fingers) of pairs 1 and 2."""
        return (self.generate_n or self.carry_n, self.generate_p or self.carry_p,
                self.generate_fingers or self.carry_fingers)

    @property
    def sum_carry(self):
        """(nmos, pmos) of pairs 6, 9 and 12."""
        return self.sum_carry_n or self.sum_n, self.sum_carry_p or self.sum_p

    @property
    def carry_inverter(self):
        return self.carry_inverter_n or self.inverter_n, self.carry_inverter_p or self.inverter_p

    @property
    def split_carry(self):
        return self.generate != (self.carry_n, self.carry_p, self.carry_fingers)

    @property
    def split_sum(self):
        return self.sum_carry != (self.sum_n, self.sum_p)

    def widths(self):
        """Every (name, nmos, pmos) finger width pair of the record."""
        return [("carry", self.carry_n, self.carry_p), ("generate", *self.generate[:2]),
                ("sum", self.sum_n, self.sum_p), ("sum on the carry", *self.sum_carry),
                ("inverter", self.inverter_n, self.inverter_p), ("carry inverter", *self.carry_inverter)]


SIZING = Sizing()


def pair(name, gate, n_drain, n_source, p_drain, p_source, wn, wp, fingers):
    return (Transistor(f"MN{name}", "nmos", n_drain, gate, n_source, wn, fingers),
            Transistor(f"MP{name}", "pmos", p_drain, gate, p_source, wp, fingers))


def mirror_core(a, b, c, sum_bar, carry_bar, prefix="", size=SIZING, fingers=1, generate_fingers=None,
                sum_fingers=1):
    """24-transistor mirror adder: carry stage then sum stage, both inverted."""
    n = lambda net: f"{prefix}{net}"
    cn, cp = size.carry_n * fingers, size.carry_p * fingers
    gf = generate_fingers or fingers
    gn, gp = size.generate[0] * gf, size.generate[1] * gf
    sf = sum_fingers
    sn, sp = size.sum_n * sf, size.sum_p * sf
    kn, kp = size.sum_carry[0] * sf, size.sum_carry[1] * sf
    return [
        # carry stage
        pair("1", a, carry_bar, n("nc1"), carry_bar, n("pc1"), gn, gp, gf),
        pair("2", b, n("nc1"), "VSS", n("pc1"), "VDD", gn, gp, gf),
        pair("3", c, carry_bar, n("nc2"), carry_bar, n("pc2"), cn, cp, fingers),
        pair("4", a, n("nc2"), "VSS", n("pc2"), "VDD", cn, cp, fingers),
        pair("5", b, n("nc2"), "VSS", n("pc2"), "VDD", cn, cp, fingers),
        # sum stage
        pair("6", c, sum_bar, n("ns1"), sum_bar, n("ps1"), kn, kp, sf),
        pair("7", b, n("ns1"), n("ns2"), n("ps1"), n("ps2"), sn, sp, sf),
        pair("8", a, n("ns2"), "VSS", n("ps2"), "VDD", sn, sp, sf),
        pair("9", carry_bar, sum_bar, n("ns3"), sum_bar, n("ps3"), kn, kp, sf),
        pair("10", a, n("ns3"), "VSS", n("ps3"), "VDD", sn, sp, sf),
        pair("11", b, n("ns3"), "VSS", n("ps3"), "VDD", sn, sp, sf),
        pair("12", c, n("ns3"), "VSS", n("ps3"), "VDD", kn, kp, sf),
    ]


def core_strips(core, size=SIZING):
    """Diffusion runs of the core, from the Euler paths of its n and p networks."""
    carry = [[core[index] for index in (1, 0, 2, 3, 4)]]
    if size.split_carry:
        carry = [[core[1], core[0]], [core[index] for index in (2, 3, 4)]]
    if not size.split_sum:
        return carry + [[core[index] for index in (7, 6, 5, 8, 11, 10, 9)]]
    # pairs on the carry nets have widths of their own, so they form a run of their own
    return carry + [[core[index] for index in (7, 6)], [core[index] for index in (5, 8, 11)],
                    [core[index] for index in (9, 10)]]


def inverter(name, a, y, size=SIZING, fingers=1, widths=None):
    n, p = widths or (size.inverter_n, size.inverter_p)
    return pair(name, a, y, "VSS", y, "VDD", n * fingers, p * fingers, fingers)


PIN_TYPES = {"input": "I", "output": "O", "inout": "B"}


def cdl(circuit, generator="python3 -m sera build", ports=None):
    """CDL of a circuit; ports of its cell record, when given, set the port order and pin types."""
    pins = ([(name, "I") for name in circuit.inputs] + [(name, "O") for name in circuit.outputs]
            + [(name, "B") for name in circuit.supplies])
    if ports is not None:
        pins = [(port.name, PIN_TYPES[port.direction]) for port in ports]
    lines = [f"* generated by {generator}; do not edit",
             f".SUBCKT {circuit.name} {' '.join(name for name, _ in pins)}",
             f"*.PININFO {' '.join(f'{name}:{kind}' for name, kind in pins)}"]
    for t in circuit.transistors():
        lines.append(f"{t.name} {t.drain} {t.gate} {t.source} {t.bulk} sg13_lv_{t.kind} "
                     f"w={t.width:.3f}u l=0.130u ng={t.fingers} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
