from dataclasses import dataclass

import klayout.db as db

from . import devices as gen
from .frame import FRAME, LAYERS, RUN_END, STRIP_HALF, UM, VIA, load_rules, snap
from .router import M2, M3, Grid, RouteError, Router, segments, vias

VIA_HALF = VIA / 2
M1_STRIP_HALF = STRIP_HALF
M2_HALF = 0.10
GATE_ROWS = (6, 7)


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
            region = db.Region(self.cell.shapes(index)).merged()
            if self.layout.get_info(index).datatype in (25,):
                continue
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


@dataclass
class DeviceShape:
    layout: db.Layout
    cell: db.Cell
    activ: db.Box
    strips: list  # x centres of the source and drain strips, um
    gates: list  # x centres of the gate contacts, um
    poly_overhang: float  # gate poly beyond Activ on the contact side, um


def load_device(device, cache):
    path = gen.generate(device, cache)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(device.key)
    activ = db.Region(cell.shapes(layout.layer(*LAYERS["Activ"]))).bbox()
    metal = [shape.box for shape in cell.shapes(layout.layer(*LAYERS["Metal1"])).each() if shape.is_box()]
    strips = sorted(box.center().x / UM for box in metal if box.top > activ.bottom and box.bottom < activ.top)
    gates = sorted(box.center().x / UM for box in metal if box.bottom >= activ.top or box.top <= activ.bottom)
    if len(strips) != device.nf + 1 or len(gates) != device.nf:
        raise LayoutError(f"unexpected device geometry for {device.key}: {len(strips)} strips, {len(gates)} gates")
    poly = db.Region(cell.shapes(layout.layer(*LAYERS["GatPoly"]))).bbox()
    overhang = max(poly.top - activ.top, activ.bottom - poly.bottom) / UM
    return DeviceShape(layout, cell, activ, strips, gates, overhang)


class SliceLayout:
    def __init__(self, circuit, width, cache, frame=FRAME, seed=1):
        self.circuit = circuit
        self.width = width
        self.frame = frame
        self.cache = cache
        self.seed = seed
        self.canvas = Canvas(circuit.name)
        self.rules = load_rules()
        self.xs = frame.column_positions(width)
        self.columns = len(self.xs)
        self.p_top = None

    # geometry
    def x(self, column):
        return self.xs[column]

    def y(self, row):
        return self.frame.row_y(row)

    def draw(self):
        f = self.frame
        placed = self.place()
        last_device = placed[-1]["tracks"][-1] if placed else f.device_column
        if last_device > self.columns - 1 - self.frame.end_columns:
            raise LayoutError(f"{self.circuit.name} needs columns up to {last_device + 3}, the width {self.width:g} um gives {self.columns}")
        self.wells(placed)
        self.taps()
        nets, fixed = self.terminals(placed)
        grid = Grid(self.columns, f.m2_rows, f.rows)
        try:
            owner, chosen = Router(grid, seed=self.seed).route(nets, fixed)
        except RouteError as error:
            raise LayoutError(f"{self.circuit.name}: {error}") from None
        self.wire(placed, owner, chosen)
        self.canvas.box("prBoundary", 0, 0, self.width, f.height)
        self.canvas.merge()
        return self.canvas

    def place(self):
        f = self.frame
        track = f.device_column
        columns = []
        shapes = {}
        for nmos, pmos in self.circuit.columns:
            if nmos.fingers != pmos.fingers:
                raise LayoutError(f"{nmos.name} and {pmos.name} share a column but differ in fingers")
            entry = {"tracks": list(range(track, track + nmos.fingers + 1)), "pair": (nmos, pmos)}
            for t in (nmos, pmos):
                device = t.device()
                if device not in shapes:
                    shapes[device] = load_device(device, self.cache)
                entry[t.kind] = shapes[device]
            columns.append(entry)
            track += nmos.fingers + 1
        heights = [entry["pmos"].activ.height() / UM for entry in columns]
        n_tops = [f.nmos_bottom + entry["nmos"].activ.height() / UM for entry in columns]
        self.n_top = max(n_tops, default=f.nmos_bottom)
        rules = self.rules
        self.nwell_bottom = snap(self.n_top + rules["nmosi_c"])
        # poly pads of the two rows must not come closer than Gat.b
        overhang = max(entry[kind].poly_overhang for entry in columns for kind in ("nmos", "pmos"))
        self.p_bottom_least = snap(max(self.nwell_bottom + rules["NW_c"], self.y(GATE_ROWS[-1]) + 0.215,
                                       self.n_top + 2 * overhang + rules["Gat_b"]))
        self.p_top = snap(self.p_bottom_least + max(heights, default=0))
        for entry in columns:
            for kind in ("nmos", "pmos"):
                shape = entry[kind]
                dx = self.x(entry["tracks"][0]) - shape.strips[0]
                if kind == "nmos":
                    dy = f.nmos_bottom - shape.activ.bottom / UM
                else:
                    dy = self.p_top - shape.activ.top / UM
                self.insert(shape, dx, dy)
                entry[f"{kind}_activ"] = (shape.activ.bottom / UM + dy, shape.activ.top / UM + dy)
                entry[f"{kind}_gates"] = [g + dx for g in shape.gates]
        # one pSD box over the pmos row closes the notches between the devices' own implants
        implant = db.Region(self.canvas.cell.shapes(self.canvas.index["pSD"])).bbox()
        self.canvas.cell.shapes(self.canvas.index["pSD"]).insert(implant)
        return columns

    def insert(self, shape, dx, dy):
        move = db.Trans(nm(dx), nm(dy))
        for index in shape.layout.layer_indexes():
            info = shape.layout.get_info(index)
            target = self.canvas.layout.layer(info.layer, info.datatype)
            for item in shape.cell.shapes(index).each():
                self.canvas.cell.shapes(target).insert(item, move)

    def wells(self, placed):
        f, c, w = self.frame, self.canvas, self.width
        c.box("nBuLay", 0, 0, w, f.height)
        c.box("NWell", 0, 0, w, f.ring_width)
        c.box("NWell", 0, 0, f.ring_width, self.nwell_bottom)
        c.box("NWell", w - f.ring_width, 0, w, self.nwell_bottom)
        c.box("NWell", 0, self.nwell_bottom, w, f.height)
        half = f.rail_width / 2
        c.pin("Metal1", "VSS", 0, -half, w, half)
        c.pin("Metal1", "VDD", 0, f.height - half, w, f.height + half)
        c.pin("Metal3", "VNW", 0, f.vnw_strap_y - f.vnw_strap_width / 2, w, f.vnw_strap_y + f.vnw_strap_width / 2)

    def taps(self):
        f, c = self.frame, self.canvas
        x = self.x(f.tap_column)
        # vpw tap in the iso well
        c.box("Activ", x - 0.15, 1.24, x + 0.15, 1.98)
        c.box("pSD", x - 0.33, 1.06, x + 0.33, 2.16)
        for y in (1.42, 1.80):
            c.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        c.box("Metal1", x - M1_STRIP_HALF, 1.29, x + M1_STRIP_HALF, 1.93)
        y = self.y(4)
        c.via("Via1", x, y)
        c.via("Via2", x, y)
        c.via("Via3", x, y)
        c.box("Metal2", x - M2_HALF, self.y(3) - RUN_END, x + M2_HALF, y + RUN_END)
        c.box("Metal3", self.x(0) - RUN_END, y - M2_HALF, x + RUN_END, y + M2_HALF)
        half = f.vpw_strap_width / 2
        c.pin("Metal4", "VPW", x - half, f.vpw_strap_bottom, x + half, f.vpw_strap_top)
        # vnw tap in the pmos well
        y = self.y(9)
        c.box("Activ", x - 0.15, y - 0.33, x + 0.15, y + 0.33)
        for cy in (y - 0.18, y + 0.18):
            c.box("Cont", x - 0.08, cy - 0.08, x + 0.08, cy + 0.08)
        c.box("Metal1", x - M1_STRIP_HALF, y - 0.31, x + M1_STRIP_HALF, y + 0.31)
        c.via("Via1", x, y)
        c.box("Metal2", x - M2_HALF, y - RUN_END, x + M2_HALF, f.vnw_strap_y + RUN_END)
        c.via("Via2", x, f.vnw_strap_y)

    def terminals(self, placed):
        f = self.frame
        fixed = {}
        tap = f.tap_column
        for node in [(M2, tap, 3), (M2, tap, 4), (M3, tap, 4), (M3, 0, 4)]:
            fixed[node] = "VPW"
        for row in f.m2_rows:
            if row >= 9:
                fixed[(M2, tap, row)] = "VNW"
        self.pins = {}
        inputs, outputs = self.circuit.inputs, self.circuit.outputs
        roles = {"carry_in": inputs[2], "A": inputs[0], "B": inputs[1], "S": outputs[0], "carry_out": outputs[1]}
        for role, name in roles.items():
            column = f.pin_column(role, self.columns)
            self.pins[name] = column
            for row in f.pin_rows:
                fixed[(M2, column, row)] = name
        nets, self.strips, self.gate_stubs = {}, [], []
        for entry in placed:
            nmos, pmos = entry["pair"]
            n_low, n_high = entry["nmos_activ"]
            p_low, p_high = entry["pmos_activ"]
            for index, track in enumerate(entry["tracks"]):
                for t, low, high in ((nmos, n_low, n_high), (pmos, p_low, p_high)):
                    net = t.drain if index % 2 == 0 else t.source
                    strip = (t.kind, net, track, low + 0.07, high - 0.07)
                    if net in ("VDD", "VSS"):
                        self.strips.append((strip, set()))
                        continue
                    if t.kind == "nmos":
                        rows = [r for r in f.m2_rows if self.y(r) + 0.145 <= strip[4] and self.y(r) - 0.145 >= 0.44]
                    else:
                        rows = [r for r in f.m2_rows if self.y(r) - 0.145 >= strip[3] and self.y(r) + 0.145 <= f.height - 0.44]
                    candidates = {(M2, track, r) for r in rows}
                    nets.setdefault(net, []).append(candidates)
                    self.strips.append((strip, candidates))
            gate_rows = [r for r in GATE_ROWS if self.y(r) - 0.105 >= n_high + 0.11 and self.y(r) + 0.105 <= p_low - 0.11]
            if not gate_rows:
                raise LayoutError(f"no gate row for {nmos.name}")
            candidates = {(M2, track, r) for track in entry["tracks"] for r in gate_rows}
            nets.setdefault(nmos.gate, []).append(candidates)
            self.gate_stubs.append((entry, candidates))
        for name in self.pins:
            nets.setdefault(name, [])
        return nets, fixed

    def wire(self, placed, owner, chosen):
        f, c = self.frame, self.canvas
        used = {node for nodes in chosen.values() for node in nodes}
        for (kind, net, track, low, high), candidates in self.strips:
            x = self.x(track)
            if net == "VSS":
                c.box("Metal1", x - M1_STRIP_HALF, 0, x + M1_STRIP_HALF, low + 0.01)
                continue
            if net == "VDD":
                c.box("Metal1", x - M1_STRIP_HALF, high - 0.01, x + M1_STRIP_HALF, f.height)
                continue
            hits = sorted(candidates & used)
            if not hits:
                raise LayoutError(f"{self.circuit.name}: terminal of {net} on column {track} was not routed")
            for _, _, row in hits:
                y = self.y(row)
                c.box("Metal1", x - M1_STRIP_HALF, min(low, y - 0.145), x + M1_STRIP_HALF, max(high, y + 0.145))
                c.via("Via1", x, y)
        for entry, candidates in self.gate_stubs:
            nmos, _ = entry["pair"]
            n_high, p_low = entry["nmos_activ"][1], entry["pmos_activ"][0]
            gates = entry["nmos_gates"]
            for gx in gates:
                c.box("Metal1", gx - M1_STRIP_HALF, n_high + 0.14, gx + M1_STRIP_HALF, p_low - 0.14)
            hits = sorted(candidates & used)
            if not hits:
                raise LayoutError(f"{self.circuit.name}: gate of {nmos.name} was not routed")
            for _, track, row in hits:
                x, y = self.x(track), self.y(row)
                reach = [x - 0.145, x + 0.145] + [g - M1_STRIP_HALF for g in gates] + [g + M1_STRIP_HALF for g in gates]
                c.box("Metal1", min(reach), y - 0.105, max(reach), y + 0.105)
                c.via("Via1", x, y)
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


def endcap(name, width, frame=FRAME):
    """Row end: substrate tie on the outer side, the row's vnw well and its tie on the inner side."""
    c = Canvas(name)
    f = frame
    guard = f.endcap_guard
    least = guard + load_rules()["NBL_a"]
    if width < least - 1e-9:
        raise LayoutError(f"{name} needs at least {least:g} um")
    c.box("nBuLay", guard, 0, width, f.height)
    c.box("NWell", guard, 0, width, f.height)
    half = f.rail_width / 2
    c.pin("Metal1", "VSS", 0, -half, width, half)
    c.pin("Metal1", "VDD", 0, f.height - half, width, f.height + half)
    c.pin("Metal3", "VNW", 0, f.vnw_strap_y - f.vnw_strap_width / 2, width, f.vnw_strap_y + f.vnw_strap_width / 2)
    # substrate tie
    x, low, high = 1.15, 1.0, 6.0
    c.box("Activ", x - 0.15, low, x + 0.15, high)
    c.box("pSD", x - 0.33, low - 0.18, x + 0.33, high + 0.18)
    contacts = int((high - low - 0.14 - 0.16) // 0.36) + 1
    for index in range(contacts):
        y = low + 0.15 + index * 0.36
        c.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    c.box("Metal1", x - M1_STRIP_HALF, 0, x + M1_STRIP_HALF, low + 0.15 + (contacts - 1) * 0.36 + 0.13)
    # vnw tie
    x = snap((guard + width) / 2)
    low, high = 1.0, 5.8
    c.box("Activ", x - 0.15, low, x + 0.15, high)
    contacts = int((high - low - 0.14 - 0.16) // 0.36) + 1
    for index in range(contacts):
        y = low + 0.15 + index * 0.36
        c.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top = low + 0.15 + (contacts - 1) * 0.36
    c.box("Metal1", x - M1_STRIP_HALF, low + 0.02, x + M1_STRIP_HALF, top + 0.16)
    c.via("Via1", x, top)
    c.box("Metal2", x - M2_HALF, top - RUN_END, x + M2_HALF, f.vnw_strap_y + RUN_END)
    c.via("Via2", x, f.vnw_strap_y)
    c.box("prBoundary", 0, 0, width, f.height)
    c.merge()
    return c
