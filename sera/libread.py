import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.args)}: {len(found)} {kind} groups named {name}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty at '{text[position:position + 30]}'")
        position = found.end()
        comment, string, mark, joined, word = found.groups()
        if comment or joined:
            continue
        if string is not None:
            yield ("word", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


def parse(text):
    """The top group of a Liberty file."""
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty ends inside a group")
        position += 1
        return stream[position - 1]

    def arguments():
        found = []
        while True:
            kind, value = take()
            if (kind, value) == ("mark", ")"):
                return found
            if (kind, value) == ("mark", ","):
                continue
            if kind != "word":
                raise LibertyError(f"unexpected '{value}' in an argument list")
            found.append(value)

    def body(group):
        while True:
            kind, value = take()
            if (kind, value) == ("mark", "}"):
                return group
            if kind != "word":
                raise LibertyError(f"unexpected '{value}' in {group.kind}")
            name = value
            kind, value = take()
            if value == ":":
                words = []
                while True:
                    kind, value = take()
                    if value == ";":
                        break
                    words.append(value)
                group.attributes[name] = " ".join(words)
            elif value == "(":
                args = arguments()
                kind, value = take()
                if value == "{":
                    group.groups.append(body(Group(name, args)))
                elif value == ";":
                    group.complex.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"unexpected '{value}' after {name} (...)")
            else:
                raise LibertyError(f"unexpected '{value}' after {name}")

    kind, value = take()
    if value != "library":
        raise LibertyError("the file does not start with a library group")
    if take()[1] != "(":
        raise LibertyError("library has no name")
    top = Group("library", arguments())
    if take()[1] != "{":
        raise LibertyError("library has no body")
    return body(top)


def numbers(args):
    return [float(item) for arg in args for item in arg.replace(",", " ").split()]


def table(group):
    """(index lists, flat values) of a table group."""
    index = [numbers(group.complex[f"index_{k}"][0]) for k in (1, 2, 3) if f"index_{k}" in group.complex]
    values = numbers(group.complex["values"][0])
    size = 1
    for points in index:
        size *= len(points)
    if len(values) != size:
        raise LibertyError(f"{group.kind}: {len(values)} values for a {'x'.join(str(len(p)) for p in index)} table")
    return index, values


def lookup(group, *position):
    """Value of a table at grid positions (i, j[, k])."""
    index, values = table(group)
    if len(position) != len(index):
        raise LibertyError(f"{group.kind} has {len(index)} indices, not {len(position)}")
    flat = 0
    for k, points in zip(position, index):
        flat = flat * len(points) + k
    return values[flat]
