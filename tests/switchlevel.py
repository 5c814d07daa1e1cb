def reach(links, start):
    seen, stack = {start}, [start]
    while stack:
        for other in links.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def evaluate(transistors, inputs):
    values = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(len(transistors) + 1):
        links = {}
        for t in transistors:
            if values.get(t.gate) == (1 if t.kind == "nmos" else 0):
                links.setdefault(t.drain, set()).add(t.source)
                links.setdefault(t.source, set()).add(t.drain)
        high, low = reach(links, "VDD"), reach(links, "VSS")
        assert not high & low, f"VDD and VSS meet at {sorted(high & low)} for {inputs}"
        settled = {net: 1 for net in high} | {net: 0 for net in low} | inputs
        if settled == values:
            return values
        values = settled
    raise AssertionError(f"no stable state for {inputs}")
