from sera.spice import subckt_ports

SLICE_NETS = {"A": "A[{bit}]", "B": "B[{bit}]", "S": "S[{bit}]", "VPW": "VPW[{bit}]", "VDD": "VDD", "VSS": "VSS",
              "VNW": "VNW"}


def slice_array(bits, netlist, swap=()):
    """sera_rcaN as instances of the slices in netlist, in the array's port order; swap names two sum ports
    whose nets are exchanged."""
    ports = [f"A[{bit}]" for bit in range(bits)] + [f"B[{bit}]" for bit in range(bits)] + ["CI"]
    ports += [f"S[{bit}]" for bit in range(bits)] + ["CO", "VDD", "VSS", "VNW"]
    ports += [f"VPW[{bit}]" for bit in range(bits)]
    lines = [f".subckt sera_rca{bits} {' '.join(ports)}"]
    for bit in range(bits):
        cell = "sera_fa_even_1" if bit % 2 == 0 else "sera_fa_odd_1"
        carry_in = "CI" if bit == 0 else f"c{bit - 1}"
        carry_out = "CO" if bit == bits - 1 else f"c{bit}"
        nets = []
        for port in subckt_ports(netlist, cell):
            if port in ("CI", "CIN"):
                nets.append(carry_in)
            elif port in ("CO", "CON"):
                nets.append(carry_out)
            else:
                nets.append(SLICE_NETS[port].format(bit=bit))
        nets = [{swap[0]: swap[1], swap[1]: swap[0]}.get(net, net) if swap else net for net in nets]
        lines.append(f"Xbit{bit} {' '.join(nets)} {cell}")
    lines.append(f".ends sera_rca{bits}")
    return "\n".join(lines) + "\n"
