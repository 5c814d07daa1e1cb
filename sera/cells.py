from dataclasses import dataclass

from . import circuits
from .views import FUNCTIONS, INPUTS

CARRY = {
    "sera_fa_mirror": ("CI", "CO", {}),
    "sera_fa_even": ("CI", "CON", {"S": "CON"}),
    "sera_fa_odd": ("CIN", "CO", {"S": "CO"}),
}
KINDS = tuple(CARRY)


@dataclass(frozen=True)
class Record:
    name: str
    kind: str
    drive: int
    inputs: list
    outputs: list
    functions: dict
    carry_in: str
    carry_out: str
    related_output: dict
    supplies: tuple = ("VDD", "VSS", "VNW", "VPW")
    bias: tuple = ("VNW", "VPW")
    has_logic: bool = True

    def circuit(self, fingers=None, size=None):
        return circuits.build(self.name, fingers, size)


def record(name):
    kind, drive = circuits.parse_name(name)
    if kind not in CARRY:
        raise ValueError(f"{name} has no logic record")
    carry_in, carry_out, related = CARRY[kind]
    functions = FUNCTIONS[kind]
    return Record(name, kind, drive, list(INPUTS[kind]), list(functions), dict(functions),
                  carry_in, carry_out, dict(related))
