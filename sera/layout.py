from dataclasses import dataclass, replace

import klayout.db as db

from . import devices as gen
from .frame import FRAME, LAYERS, RUN_END, STRIP_HALF, STRIP_INSET, UM, VIA, load_rules, snap
from .router import M2, M3, Grid, RouteError, Router, segments, vias

VIA_HALF = VIA / 2
M1_STRIP_HALF = STRIP_HALF
M2_HALF = 0.10
GATE_HALF = 0.065


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value * UM))


def rect(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 1 / UM
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(rect(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.label(f"{metal}.text", name, (x1 + x2) / 2, (y1 + y2) / 2)

    def via(self, cut, x, y):
        self.box(cut, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def merge(self):
        for index in self.index.values():
            if self.layout.get_info(index).datatype == 25:
                continue
            region = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


@dataclass
class DeviceShape:
    layout: db.Layout
    cell: db.Cell
    activ: db.Box
    strips: list  # x centres of the source and drain strips, um
    gates: list  # x centres of the gate fingers, um


def load_device(device, cache):
    path = gen.generate(device, cache)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(device.key)
    activ = db.Region(cell.shapes(layout.layer(*LAYERS["Activ"]))).bbox()
    metal = [shape.box for shape in cell.shapes(layout.layer(*LAYERS["Metal1"])).each() if shape.is_box()]
    poly = [shape.box for shape in cell.shapes(layout.layer(*LAYERS["GatPoly"])).each() if shape.is_box()]
    strips = sorted(box.center().x / UM for box in metal if box.top > activ.bottom and box.bottom < activ.top)
    gates = sorted(box.center().x / UM for box in poly if box.top > activ.bottom and box.bottom < activ.top)
    if len(strips) != device.nf + 1 or len(gates) != device.nf:
        raise LayoutError(f"unexpected device geometry for {device.key}: {len(strips)} strips, {len(gates)} gates")
    return DeviceShape(layout, cell, activ, strips, gates)


def track_nets(transistor, flipped):
    """Nets on the device's source and drain strips, left to right."""
    first, second = (transistor.source, transistor.drain) if flipped else (transistor.drain, transistor.source)
    return [first if index % 2 == 0 else second for index in range(transistor.fingers + 1)]


def legs(pair):
    """One single-finger (nmos, pmos) leg for each finger of a pair."""
    nmos, pmos = pair
    return [tuple(replace(t, width=round(t.width / t.fingers, 3), fingers=1) for t in pair)] * nmos.fingers


def chain(strip):
    """Legs of a run in an order whose neighbours share a strip in both rows: [(nmos, pmos, n flip, p flip)].

    The run's own order is kept where it chains; otherwise, as with an even finger count, whose outer
    strips carry one net, the legs are searched for an order that does.
    """
    order = [leg for pair in strip for leg in legs(pair)]
    flips = [orient([leg[index] for leg in order]) for index in (0, 1)]
    if all(flips):
        return [(n, p, fn, fp) for (n, p), fn, fp in zip(order, *flips)]

    kinds = sorted({pair for pair in order}, key=order.index)
    remaining = [order.count(kind) for kind in kinds]
    failed = set()

    def search(found, ends):
        if not any(remaining):
            return found
        key = (tuple(remaining), ends)
        if key in failed:
            return None
        for index, (nmos, pmos) in enumerate(kinds):
            if not remaining[index]:
                continue
            for flip_n in (False, True):
                for flip_p in (False, True):
                    nets = (track_nets(nmos, flip_n), track_nets(pmos, flip_p))
                    if ends and (nets[0][0], nets[1][0]) != ends:
                        continue
                    remaining[index] -= 1
                    result = search(found + [(nmos, pmos, flip_n, flip_p)], (nets[0][-1], nets[1][-1]))
                    remaining[index] += 1
                    if result:
                        return result
        failed.add(key)
        return None

    return search([], None)


def orient(row):
    """Flips that let each device share its end strip with the next one: [bool] or None."""
    for code in range(2 ** len(row)):
        flips = [bool(code >> index & 1) for index in range(len(row))]
        nets = [track_nets(t, flip) for t, flip in zip(row, flips)]
        if all(left[-1] == right[0] for left, right in zip(nets, nets[1:])):
            return flips
    return None


class SliceLayout:
    def __init__(self, cell, circuit, width, cache, frame=FRAME, seed=1):
        self.cell = cell
        self.circuit = circuit
        self.width = width
        self.frame = frame
        self.cache = cache
        self.seed = seed
        self.canvas = Canvas(circuit.name)
        self.rules = load_rules()
        self.right_columns = getattr(cell, "right_columns", frame.end_columns)
        self.xs = frame.column_positions(width, self.right_columns)
        self.columns = len(self.xs)

    def x(self, column):
        return self.xs[column]

    def y(self, row):
        return self.frame.row_y(row)

    def draw(self):
        f = self.frame
        self.place()
        self.wells()
        self.taps()
        nets, fixed = self.terminals()
        grid = Grid(self.columns, f.m2_rows, f.rows)
        router = Router(grid, seed=self.seed)
        try:
            shielded = self.carry_nets if getattr(self.cell, "shield_carry", True) else []
            owner, chosen = router.route(nets, fixed, first=self.carry_nets, shielded=shielded,
                                         pieces=self.pieces)
        except RouteError as error:
            raise LayoutError(f"{self.circuit.name}: {error}") from None
        # nets that had to be routed ahead of the carry nets are not kept off their rows
        self.ahead = router.ahead
        self.owner = owner
        self.wire(owner, chosen)
        self.canvas.box("prBoundary", 0, 0, self.width, f.height)
        self.canvas.merge()
        return self.canvas

    def landings(self):
        """{pin: [(x, y)]}, the nodes of a pin's own column that hold its Metal3."""
        return {name: [(self.x(column), self.y(row)) for (layer, col, row), net in sorted(self.owner.items())
                       if layer == M3 and col == column and net == name]
                for name, column in self.pins.items()}

    # placement
    def place(self):
        f, rules = self.frame, self.rules
        shapes = {}
        runs = []
        for strip in self.circuit.strips:
            run = chain(strip)
            if run is None:
                names = " ".join(t.name for pair in strip for t in pair)
                raise LayoutError(f"{self.circuit.name}: {names} cannot share diffusion in any order")
            runs.append(run)
            for nmos, pmos, _, _ in run:
                for t in (nmos, pmos):
                    if t.device() not in shapes:
                        shapes[t.device()] = load_device(t.device(), self.cache)
        heights = {kind: max(shape.activ.height() / UM for device, shape in shapes.items() if device.kind == kind)
                   for kind in ("nmos", "pmos")}
        self.n_top = f.nmos_bottom + heights["nmos"]
        if self.n_top > f.nmos_top_limit(rules) + 1e-9:
            raise LayoutError(f"nmos {heights['nmos']:g} um wide reaches the gate contacts")
        self.nwell_bottom = snap(self.n_top + rules["nmosi_c"])
        self.p_top = snap(f.pmos_bottom(rules, self.n_top) + heights["pmos"])
        if self.p_top > f.pmos_top_limit(rules) + 1e-9:
            raise LayoutError(f"pmos {heights['pmos']:g} um wide reaches the VDD rail")

        self.tracks = {}  # column -> {"nmos": (net, low, high), "pmos": (...)}
        self.gates = []  # (x, net, left column, n top, p bottom, device)
        column = f.device_column
        # spare columns go between the runs as room for the wiring, where every gap gets at least one
        spare = self.columns - self.right_columns - f.device_column - sum(len(run) + 1 for run in runs)
        gaps = [0] * len(runs)
        if getattr(self.cell, "spread", False) and len(runs) > 1 and spare >= len(runs) - 1:
            gaps = [spare * (index + 1) // (len(runs) - 1) - spare * index // (len(runs) - 1)
                    for index in range(len(runs) - 1)] + [0]
        for run, gap in zip(runs, gaps):
            for nmos, pmos, flip_n, flip_p in run:
                span = {}
                for kind, t, flip in (("nmos", nmos, flip_n), ("pmos", pmos, flip_p)):
                    shape = shapes[t.device()]
                    dx = self.x(column) - shape.strips[0]
                    if kind == "nmos":
                        dy = f.nmos_bottom - shape.activ.bottom / UM
                    else:
                        dy = self.p_top - shape.activ.top / UM
                    self.insert(shape, dx, dy)
                    low, high = shape.activ.bottom / UM + dy, shape.activ.top / UM + dy
                    span[kind] = (low, high)
                    for offset, net in enumerate(track_nets(t, flip)):
                        strip_range = (net, round(low + STRIP_INSET, 3), round(high - STRIP_INSET, 3))
                        known = self.tracks.setdefault(column + offset, {}).setdefault(kind, strip_range)
                        if known != strip_range:
                            raise LayoutError(f"{self.circuit.name}: {t.name} shares a strip with a device of another net or width")
                shape = shapes[nmos.device()]
                x = shape.gates[0] + self.x(column) - shape.strips[0]
                self.gates.append((x, nmos.gate, column, span["nmos"][1], span["pmos"][0], nmos.name))
                column += 1
            column += 1 + gap
        last = column - 1
        if last > self.columns - 1 - self.right_columns:
            raise LayoutError(f"{self.circuit.name} needs {last - f.device_column + 1} device columns; "
                              f"the width {self.width:g} um holds {self.columns - f.device_column - self.right_columns}")

        # one pSD box over the pmos row closes the notches between the devices' own implants
        implant = db.Region(self.canvas.cell.shapes(self.canvas.index["pSD"])).bbox()
        self.canvas.cell.shapes(self.canvas.index["pSD"]).insert(implant)

    def insert(self, shape, dx, dy):
        move = db.Trans(nm(dx), nm(dy))
        for index in shape.layout.layer_indexes():
            info = shape.layout.get_info(index)
            target = self.canvas.layout.layer(info.layer, info.datatype)
            for item in shape.cell.shapes(index).each():
                self.canvas.cell.shapes(target).insert(item, move)

    def wells(self):
        iso_wells(self.canvas, self.width, self.nwell_bottom, self.frame)

    def taps(self):
        bias_taps(self.canvas, self.rules, self.x(self.frame.tap_column), self.x(0), self.frame)

    def terminals(self):
        f, rules = self.frame, self.rules
        pad = VIA_HALF + rules["V1_c1"]
        clear = f.rail_width / 2 + rules["M1_b"]
        fixed = {}
        tap = f.tap_column
        row = f.vpw_via_row
        for node in [(M2, tap, row - 1), (M2, tap, row), (M3, tap, row), (M3, 0, row)]:
            fixed[node] = "VPW"
        for row in f.m2_rows:
            if row >= f.vnw_tie_row:
                fixed[(M2, tap, row)] = "VNW"
        self.pins = {}
        ends = set(range(f.end_columns)) | set(range(self.columns - self.right_columns, self.columns))
        for name, index in self.cell.columns.items():
            column = index if index >= 0 else self.columns + index
            if column not in ends or column == tap or column in self.pins.values():
                raise LayoutError(f"{self.circuit.name}: pin {name} on column {index} is not on a free end column")
            self.pins[name] = column
            for row in f.pin_rows:
                fixed[(M2, column, row)] = name

        nets, self.strip_terminals, self.gate_terminals = {}, [], []
        for column, kinds in sorted(self.tracks.items()):
            for kind, (net, low, high) in kinds.items():
                if net in ("VDD", "VSS"):
                    self.strip_terminals.append((kind, net, column, low, high, set()))
                    continue
                if kind == "nmos":
                    rows = [r for r in f.m2_rows if self.y(r) + pad <= high and self.y(r) - pad >= clear]
                else:
                    rows = [r for r in f.m2_rows if self.y(r) - pad >= low and self.y(r) + pad <= f.height - clear]
                candidates = {(M2, column, r) for r in rows}
                nets.setdefault(net, []).append(candidates)
                self.strip_terminals.append((kind, net, column, low, high, candidates))
        gates = []
        for index, (x, net, left, n_top, p_bottom, device) in enumerate(sorted(self.gates)):
            row = f.gate_rows[index % 2]
            gates.append([x, net, row, n_top, p_bottom, device, {(M2, left, row), (M2, left + 1, row)}])

        carry_stage = self.circuit.carry_stage
        self.carry_nets = [net for net in (self.cell.carry_in, self.cell.carry_out) if net]
        if carry_stage and carry_stage not in self.carry_nets:
            self.carry_nets.append(carry_stage)

        # the carry stage's output joins its nmos and pmos strips on Metal2 where they share a column
        self.pieces = []
        shared = {}
        for kind, net, column, low, high, candidates in self.strip_terminals:
            if candidates:
                shared.setdefault((net, column), {})[kind] = sorted(row for _, _, row in candidates)
        columns = {}
        for (net, column), rows in shared.items():
            if len(rows) == 2:
                columns.setdefault(net, []).append(column)
        for net, found in sorted(columns.items()):
            if net != carry_stage:
                continue
            column = sorted(found, key=lambda c: (abs(c - sum(found) / len(found)), c))[0]
            rows = shared[(net, column)]
            piece = {(M2, column, row) for row in range(rows["nmos"][-1], rows["pmos"][0] + 1)}
            others = [gate for gate in gates if gate[1] != net and gate[6] & piece]
            if any(not gate[6] - piece for gate in others) or any(node in fixed for node in piece):
                continue
            for gate in others:
                gate[6] -= piece
            fixed.update({node: net for node in piece})
            self.pieces.append(piece)

        for gate in gates:
            nets.setdefault(gate[1], []).append(gate[6])
            self.gate_terminals.append(tuple(gate))
        for name in self.pins:
            nets.setdefault(name, [])
        return nets, fixed

    def wire(self, owner, chosen):
        f, c, rules = self.frame, self.canvas, self.rules
        pad = VIA_HALF + rules["V1_c1"]
        used = {node for nodes in chosen.values() for node in nodes}
        for kind, net, column, low, high, candidates in self.strip_terminals:
            x = self.x(column)
            if net == "VSS":
                c.box("Metal1", x - M1_STRIP_HALF, 0, x + M1_STRIP_HALF, low + 0.01)
                continue
            if net == "VDD":
                c.box("Metal1", x - M1_STRIP_HALF, high - 0.01, x + M1_STRIP_HALF, f.height)
                continue
            hits = sorted(candidates & used)
            if not hits:
                raise LayoutError(f"{self.circuit.name}: {kind} strip of {net} on column {column} was not routed")
            for _, _, row in hits:
                y = self.y(row)
                c.box("Metal1", x - M1_STRIP_HALF, min(low, y - pad), x + M1_STRIP_HALF, max(high, y + pad))
                c.via("Via1", x, y)
        contact = rules["Cnt_a"] / 2
        poly_pad = contact + rules["Cnt_d"]
        side = VIA_HALF + rules["V1_c"]
        for x, net, row, n_top, p_bottom, device, candidates in self.gate_terminals:
            hits = sorted(candidates & used)
            if not hits:
                raise LayoutError(f"{self.circuit.name}: gate of {net} at x {x:g} was not routed")
            y = self.y(row)
            # the n and p gates join in poly across the well edge
            c.box("GatPoly", x - GATE_HALF, n_top, x + GATE_HALF, p_bottom)
            c.box("GatPoly", x - poly_pad, y - poly_pad, x + poly_pad, y + poly_pad)
            c.box("Cont", x - contact, y - contact, x + contact, y + contact)
            for _, column, _ in hits:
                via_x = self.x(column)
                reach = [via_x - pad, via_x + pad, x - contact - rules["M1_c1"], x + contact + rules["M1_c1"]]
                c.box("Metal1", min(reach), y - side, max(reach), y + side)
                c.via("Via1", via_x, y)
        # routed metal
        for net, layer, track, first, last in segments(owner):
            if layer == M2:
                x = self.x(track)
                c.box("Metal2", x - M2_HALF, self.y(first) - RUN_END, x + M2_HALF, self.y(last) + RUN_END)
            else:
                y = self.y(track)
                c.box("Metal3", self.x(first) - RUN_END, y - M2_HALF, self.x(last) + RUN_END, y + M2_HALF)
        for column, row in vias(owner):
            c.via("Via2", self.x(column), self.y(row))
        for name, column in self.pins.items():
            x = self.x(column)
            rows = list(f.pin_rows)
            c.box("Metal2.pin", x - M2_HALF, self.y(rows[0]) - RUN_END, x + M2_HALF, self.y(rows[-1]) + RUN_END)
            c.label("Metal2.text", name, x, self.y(rows[len(rows) // 2]))


def iso_wells(c, width, nwell_bottom, frame=FRAME):
    """nBuLay edge to edge, the NWell ring up to nwell_bottom and the pmos well above it, rails and vnw strap."""
    f = frame
    c.box("nBuLay", 0, 0, width, f.height)
    c.box("NWell", 0, 0, width, f.ring_width)
    c.box("NWell", 0, 0, f.ring_width, nwell_bottom)
    c.box("NWell", width - f.ring_width, 0, width, nwell_bottom)
    c.box("NWell", 0, nwell_bottom, width, f.height)
    rails_and_strap(c, width, f)


def bias_taps(c, rules, x, left_x, frame=FRAME):
    """vpw tap in the iso well up to its metal4 strap, and vnw tap in the pmos well up to the metal3 strap."""
    f = frame
    low = f.iso_activ_margin
    tie(c, rules, x, low, low + f.tie_length, p_type=True)
    y = f.row_y(f.vpw_via_row)
    for cut in ("Via1", "Via2", "Via3"):
        c.via(cut, x, y)
    c.box("Metal2", x - M2_HALF, f.row_y(f.vpw_via_row - 1) - RUN_END, x + M2_HALF, y + RUN_END)
    c.box("Metal3", left_x - RUN_END, y - M2_HALF, x + RUN_END, y + M2_HALF)
    half = f.vpw_strap_width / 2
    c.pin("Metal4", "VPW", x - half, f.vpw_strap_bottom, x + half, f.vpw_strap_top)
    y = f.row_y(f.vnw_tie_row)
    tie(c, rules, x, y - f.vnw_tie_length / 2, y + f.vnw_tie_length / 2, p_type=False)
    c.via("Via1", x, y)
    c.box("Metal2", x - M2_HALF, y - RUN_END, x + M2_HALF, f.vnw_strap_y + RUN_END)
    c.via("Via2", x, f.vnw_strap_y)


def rails_and_strap(c, width, frame=FRAME):
    """VSS and VDD rails and the VNW strap across the full width of a cell."""
    half = frame.rail_width / 2
    c.pin("Metal1", "VSS", 0, -half, width, half)
    c.pin("Metal1", "VDD", 0, frame.height - half, width, frame.height + half)
    strap = frame.vnw_strap_width / 2
    c.pin("Metal3", "VNW", 0, frame.vnw_strap_y - strap, width, frame.vnw_strap_y + strap)


def tie(c, rules, x, low, high, p_type, metal_low=None, metal_high=None):
    """A column of contacts on Activ from low to high, p+ or n+, with its Metal1 strip: [contact y]."""
    half = rules["Cnt_a"] / 2 + rules["Cnt_c"]
    c.box("Activ", x - half, low, x + half, high)
    if p_type:
        margin = rules["pSD_c"]
        c.box("pSD", x - half - margin, low - margin, x + half + margin, high + margin)
    pitch = rules["Cnt_a"] + rules["Cnt_b"]
    room = high - low - 2 * rules["Cnt_c"] - rules["Cnt_a"]
    count = int(room / pitch + 1e-9) + 1
    first = (low + high) / 2 - (count - 1) * pitch / 2
    ys = [snap(first + index * pitch) for index in range(count)]
    contact = rules["Cnt_a"] / 2
    for y in ys:
        c.box("Cont", x - contact, y - contact, x + contact, y + contact)
    reach = contact + rules["M1_c1"]
    bottom = ys[0] - reach if metal_low is None else metal_low
    top = ys[-1] + reach if metal_high is None else metal_high
    c.box("Metal1", x - M1_STRIP_HALF, bottom, x + M1_STRIP_HALF, top)
    return ys


def endcap(name, width, frame=FRAME):
    """Row end: substrate tie on the outer side, the row's vnw well and its tie on the inner side."""
    c = Canvas(name)
    f = frame
    rules = load_rules()
    guard = f.endcap_guard
    least = guard + rules["NBL_a"]
    if width < least - 1e-9:
        raise LayoutError(f"{name} needs at least {least:g} um")
    c.box("nBuLay", guard, 0, width, f.height)
    c.box("NWell", guard, 0, width, f.height)
    rails_and_strap(c, width, f)
    # substrate tie, strapped down to the vss rail
    low, high = f.endcap_tie_span
    tie(c, rules, f.substrate_tie_x, low, high, p_type=True, metal_low=0)
    # vnw tie
    x = snap((guard + width) / 2)
    low, high = f.endcap_vnw_tie_span
    top = tie(c, rules, x, low, high, p_type=False)[-1]
    pad = VIA_HALF + rules["V1_c1"]
    c.box("Metal1", x - M1_STRIP_HALF, top - pad, x + M1_STRIP_HALF, top + pad)
    c.via("Via1", x, top)
    c.box("Metal2", x - M2_HALF, top - RUN_END, x + M2_HALF, f.vnw_strap_y + RUN_END)
    c.via("Via2", x, f.vnw_strap_y)
    c.box("prBoundary", 0, 0, width, f.height)
    c.merge()
    return c


def spacer(name, width, frame=FRAME):
    """Filler: the row's wells, rails and vnw strap, with one vnw tie stacked under the strap."""
    c = Canvas(name)
    f = frame
    rules = load_rules()
    if width < rules["NBL_a"] - 1e-9:
        raise LayoutError(f"{name} needs at least {rules['NBL_a']:g} um (NBL.a)")
    c.box("nBuLay", 0, 0, width, f.height)
    c.box("NWell", 0, 0, width, f.height)
    rails_and_strap(c, width, f)

    # vnw tie on the first metal2 track, its contact, via1 and via2 stacked at the strap
    x, y = f.track_pitch, f.vnw_strap_y
    contact = rules["Cnt_a"] / 2
    activ = contact + rules["Cnt_c"]
    activ_height = rules["Act_d"] / (2 * activ)
    low, high = snap(y - activ_height / 2 - 0.005), snap(y + activ_height / 2 + 0.005)
    c.box("Activ", x - activ, low, x + activ, high)
    c.box("Cont", x - contact, y - contact, x + contact, y + contact)
    # pads end at the via's enclosure above and reach down for their least area
    top = snap(y + VIA_HALF + max(rules["V1_c1"], rules["Vn_c1"]))
    c.box("Metal1", x - M1_STRIP_HALF, snap(top - rules["M1_d"] / (2 * M1_STRIP_HALF) - 0.005), x + M1_STRIP_HALF, top)
    c.via("Via1", x, y)
    c.box("Metal2", x - M2_HALF, snap(top - rules["Mn_d"] / (2 * M2_HALF) - 0.005), x + M2_HALF, top)
    c.via("Via2", x, y)
    rail = f.height - f.rail_width / 2 - rules["M1_b"]
    if top > rail + 1e-9:
        raise LayoutError(f"{name}: the vnw tie's Metal1 reaches {top:g} um, above {rail:g} um (M1.b to the VDD rail)")
    c.box("prBoundary", 0, 0, width, f.height)
    c.merge()
    return c


def biasfeed(name, width, frame=FRAME):
    """Iso well with its vpw tap, a vnw tap, and Metal5 pins of VPW and VNW stacked down to their straps."""
    c = Canvas(name)
    f = frame
    rules = load_rules()
    x = f.column_positions(width)[f.tap_column]
    tap_half = rules["Cnt_a"] / 2 + rules["Cnt_c"]
    if x - tap_half < f.iso_activ_margin - 1e-9 or x + tap_half > width - f.iso_activ_margin + 1e-9:
        raise LayoutError(f"{name} needs its vpw tap {f.iso_activ_margin:g} um (nmosi.b) inside both side edges; "
                          f"{width:g} um is too narrow")
    tap_low = f.iso_activ_margin
    tap_high = tap_low + f.tie_length
    nwell_bottom = snap(tap_high + rules["nmosi_c"])

    # the ring of the slices around an iso well that holds only the tap, and the slices' taps
    iso_wells(c, width, nwell_bottom, f)
    bias_taps(c, rules, x, f.column_positions(width)[0], f)
    strap_half = f.vpw_strap_width / 2

    # metal5 pins; vpw drops onto its strap at the cell's middle, which a flip keeps at the row's middle
    left, right = f.metal5_pin_margin, width - f.metal5_pin_margin
    pin_half = f.metal5_pin_width / 2
    middle = f.height / 2
    c.via("Via4", x, middle)
    c.pin("Metal5", "VPW", left, middle - pin_half, right, middle + pin_half)
    vnw_x, vnw_y = f.biasfeed_vnw_x, f.vnw_strap_y
    pad = f.via_pad / 2
    gap = round(vnw_x - pad - x - strap_half, 3)
    if gap < rules["Mn_b"] - 1e-9:
        raise LayoutError(f"{name}: the vnw stack's Metal4 pad is {gap:g} um from the vpw strap (Mn.b {rules['Mn_b']:g} um)")
    if vnw_x + VIA_HALF + rules["Vn_c1"] > right + 1e-9:
        raise LayoutError(f"{name}: the vnw stack at x {vnw_x:g} um lies outside its Metal5 pin")
    c.via("Via3", vnw_x, vnw_y)
    c.box("Metal4", vnw_x - pad, vnw_y - pad, vnw_x + pad, vnw_y + pad)
    c.via("Via4", vnw_x, vnw_y)
    c.pin("Metal5", "VNW", left, vnw_y - pin_half, right, vnw_y + pin_half)
    c.box("prBoundary", 0, 0, width, f.height)
    c.merge()
    return c
