import itertools
import re
from dataclasses import dataclass

# the kit's index range, five of its seven points
SLEWS_NS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
MAX_TRANSITION_NS = 2.5074

# delay and slew thresholds, shares of vdd
LOW, MID, HIGH = 0.2, 0.5, 0.8


class CharacteriseError(Exception):
    pass


# logic

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([()~&|^]))")


def evaluate(expression, values):
    """Value of a Verilog expression of single bits, from bit 0 of the bitwise result."""
    position, pieces = 0, []
    while position < len(expression.rstrip()):
        found = TOKEN.match(expression, position)
        if not found:
            raise CharacteriseError(f"cannot read '{expression}' at '{expression[position:]}'")
        name, operator = found.groups()
        if name is not None:
            if name not in values:
                raise CharacteriseError(f"'{expression}' uses {name}, which is not an input")
            pieces.append(str(int(values[name])))
        else:
            pieces.append(operator)
        position = found.end()
    try:
        return eval(" ".join(pieces), {"__builtins__": {}}) & 1
    except SyntaxError:
        raise CharacteriseError(f"cannot read '{expression}'") from None


def liberty_function(expression):
    return "(" + expression.replace("~", "!").replace(" ", "") + ")"


def when(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())


@dataclass(frozen=True)
class Event:
    """One input edge in one side state, and the output edges that it makes."""
    pin: str
    edge: str
    side: tuple  # ((name, value), ...)
    outputs: tuple  # ((output, edge), ...)


def events(record):
    """Every input edge in every side state that moves at least one output."""
    found = []
    for pin in record.inputs:
        others = [name for name in record.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            for edge in ("rise", "fall"):
                before = {**dict(side), pin: int(edge == "fall")}
                after = {**dict(side), pin: int(edge == "rise")}
                moved = []
                for output in record.outputs:
                    old = evaluate(record.functions[output], before)
                    new = evaluate(record.functions[output], after)
                    if old != new:
                        moved.append((output, "rise" if new else "fall"))
                if moved:
                    found.append(Event(pin, edge, side, tuple(moved)))
    return found


def sense(record, pin, output):
    edges = {(event.edge, edge) for event in events(record) if event.pin == pin
             for name, edge in event.outputs if name == output}
    if not edges:
        return None
    if all(a == b for a, b in edges):
        return "positive_unate"
    if all(a != b for a, b in edges):
        return "negative_unate"
    return "non_unate"


# tables

def loads_key(loads):
    return tuple(sorted((name, round(value, 9)) for name, value in loads.items()))
