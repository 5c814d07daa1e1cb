import json
import os
from dataclasses import dataclass
from pathlib import Path

UM = 1000  # database units per micron

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "prBoundary": (189, 4),
}

VIA = 0.19
STRIP_HALF = 0.13
# the device generator's Metal1 strips stop this far inside their Activ
STRIP_INSET = 0.07
RUN_END = 0.16
RUN_WIDTH_HALF = 0.10

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# SG13G2 Layout Rules, Section 6.5; the deck's own values replace these when it has them
NMOSI = {"nmosi_b": 1.24, "nmosi_c": 0.39, "nmosi_d": 0.62}

WANTED = {
    "NW_a", "NW_b1", "NW_c", "NW_d", "NW_e", "NBL_a", "NBL_b", "NBL_c", "NBL_d", "NBL_e", "NBL_f",
    "Act_a", "Act_b", "Act_d", "Gat_b", "Gat_d", "pSD_c", "pSD_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "Mn_a", "Mn_b", "Mn_d", "V1_a", "V1_b", "V1_c", "V1_c1",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1", "TV1_a", "nmosi_b", "nmosi_c", "nmosi_d",
}


class RuleError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuleError(f"no ihp-sg13g2 kit under {root}")
    return kit


def load_rules(path=None):
    path = Path(path) if path else kit_root() / RULE_FILE
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read rule values from {path}: {error}")
    merged = dict(NMOSI)
    merged.update({key: value for key, value in rules.items() if key in WANTED})
    missing = sorted(WANTED - merged.keys())
    if missing:
        raise RuleError(f"rule values missing from {path}: {', '.join(missing)}")
    return merged



@dataclass(frozen=True)
class Frame:
    site: str = "sera_slice"
    site_width: float = 1.44
    height: float = 7.56
    rail_width: float = 0.44
    # routing grid: Metal3 rows at the kit's pitch; Metal2 columns on the 0.48 um track grid at both
    # ends, for the pins and the vpw strap, and at the 0.51 um contact pitch of the devices in between
    column_pitch: float = 0.51
    track_pitch: float = 0.48
    row_pitch: float = 0.42
    end_columns: int = 3
    device_column: int = 3
    tap_column: int = 1
    edge_clearance: float = 0.96
    device_offset: float = 0.48
    # gate contacts sit on these Metal3 rows, between the nmos and the pmos row
    gate_rows: tuple = (7, 8)
    rows: range = range(1, 16)
    m2_rows: range = range(1, 17)
    # wells
    ring_width: float = 0.62
    iso_activ_margin: float = 1.24
    # device Activ past the centre of its outer strip: half a contact and Cnt.c
    strip_overhang: float = 0.15
    nmos_bottom: float = 1.24
    # straps and pins
    vnw_strap_y: float = 6.90
    vnw_strap_width: float = 0.36
    vpw_strap_width: float = 0.30
    vpw_strap_bottom: float = 0.80
    vpw_strap_top: float = 6.76
    vpw_via_row: int = 4
    tie_length: float = 0.74
    vnw_tie_row: int = 9
    vnw_tie_length: float = 0.66
    endcap_guard: float = 3.2
    endcap_sites: int = 3
    substrate_tie_x: float = 1.15
    endcap_tie_span: tuple = (1.0, 6.0)
    endcap_vnw_tie_span: tuple = (1.0, 5.8)
    pin_rows: range = range(6, 10)
    # bias feed: metal5 pins of both bias nets, stacked down beside the vpw strap
    biasfeed_sites: int = 2
    biasfeed_vnw_x: float = 2.16
    metal5_pin_width: float = 0.40
    metal5_pin_margin: float = 0.48
    via_pad: float = 0.38

    def column_positions(self, width, right_columns=None):
        """x of every Metal2 column; a cell with no right end columns runs its devices up to the iso margin."""
        right_columns = self.end_columns if right_columns is None else right_columns
        left = [round((2 + index) * self.track_pitch, 3) for index in range(self.end_columns)]
        last = int(round((width - self.edge_clearance) * UM)) // round(self.track_pitch * UM) * self.track_pitch
        right = [round(last - (right_columns - 1 - index) * self.track_pitch, 3) for index in range(right_columns)]
        limit = right[0] - self.track_pitch if right else width - self.iso_activ_margin - self.strip_overhang
        start = round(left[-1] + self.device_offset, 3)
        middle = []
        while start + len(middle) * self.column_pitch <= limit + 1e-9:
            middle.append(round(start + len(middle) * self.column_pitch, 3))
        return left + middle + right

    def least_width(self, device_tracks, right_columns=None):
        """Least multiple of the site that holds this many device columns."""
        right_columns = self.end_columns if right_columns is None else right_columns
        width = self.site_width
        while len(self.column_positions(width, right_columns)) < self.device_column + device_tracks + right_columns:
            width = round(width + self.site_width, 3)
        return width

    def row_y(self, index):
        return round(index * self.row_pitch, 3)

    # device rows
    def nmos_top_limit(self, rules):
        """Highest nmos Activ top that clears the lower gate contacts."""
        y = self.row_y(self.gate_rows[0])
        return round(min(y - rules["Cnt_a"] / 2 - rules["Cnt_e"],
                         y - VIA / 2 - rules["V1_c"] - rules["M1_b"] + STRIP_INSET), 3)

    def pmos_bottom(self, rules, nmos_top):
        """Least pmos Activ bottom above an nmos row that ends at nmos_top."""
        y = self.row_y(self.gate_rows[-1])
        return snap(max(nmos_top + rules["nmosi_c"] + rules["NW_c"],
                        y + rules["Cnt_a"] / 2 + rules["Cnt_e"],
                        y + VIA / 2 + rules["V1_c"] + rules["M1_b"] - STRIP_INSET))

    def pmos_top_limit(self, rules):
        """Highest pmos Activ top whose strips keep M1.b from the VDD rail."""
        return round(self.height - self.rail_width / 2 - rules["M1_b"] + STRIP_INSET, 3)

    def finger_limits(self, rules):
        """Largest nmos and pmos finger widths that the frame holds, um."""
        nmos_top = self.nmos_top_limit(rules)
        pmos = self.pmos_top_limit(rules) - self.pmos_bottom(rules, nmos_top)
        return round(nmos_top - self.nmos_bottom, 3), round(pmos, 3)

    def least_finger(self, rules):
        return round(rules["Cnt_a"] + 2 * rules["Cnt_c"], 3)

    def check(self, rules, size=None):
        """Frame values, and a sizing if given, against the kit's rule values: [problem]."""
        problems = []

        def least(name, value, bound, rule):
            if value < bound - 1e-9:
                problems.append(f"{name} {value:g} um is below {bound:g} um ({rule})")

        least("ring width", self.ring_width, max(rules["NW_a"], rules["nmosi_d"]), "NW.a, nmosi.d")
        least("iso Activ margin", self.iso_activ_margin, rules["nmosi_b"], "nmosi.b")
        least("nmos bottom", self.nmos_bottom, rules["nmosi_b"], "nmosi.b")
        least("column pitch", min(self.column_pitch, self.track_pitch, self.device_offset), rules["Mn_a"] + rules["Mn_b"], "Mn.a + Mn.b")
        least("row pitch", self.row_pitch, rules["Mn_a"] + rules["Mn_b"], "Mn.a + Mn.b")
        least("strip space", round(self.column_pitch - 2 * STRIP_HALF, 3), rules["M1_b"], "M1.b")
        least("run end", RUN_END, VIA / 2 + max(rules["Vn_c1"], rules["V1_c1"]), "Vn.c1, V1.c1")
        least("strip overhang", self.strip_overhang, rules["Cnt_a"] / 2 + rules["Cnt_c"], "Cnt.a / 2 + Cnt.c")
        least("two-node Metal2 area", round((self.row_pitch + 2 * RUN_END) * 2 * RUN_WIDTH_HALF, 4), rules["Mn_d"], "Mn.d")
        least("two-node Metal3 area", round((min(self.column_pitch, self.track_pitch) + 2 * RUN_END) * 2 * RUN_WIDTH_HALF, 4), rules["Mn_d"], "Mn.d")
        least("end cap guard", self.endcap_guard, max(rules["NBL_c"], rules["NBL_d"], rules["NW_b1"]), "NBL.c, NBL.d, NW.b1")
        if round(self.height * 1000) % round(self.row_pitch * 1000):
            problems.append(f"height {self.height:g} um is not a whole number of {self.row_pitch:g} um rows")
        if size is not None:
            largest = dict(zip(("nmos", "pmos"), self.finger_limits(rules)))
            for name, *widths in size.widths():
                for kind, width in zip(("nmos", "pmos"), widths):
                    least(f"{name} {kind} finger", width, self.least_finger(rules), "Cnt.a + 2 Cnt.c")
                    if width > largest[kind] + 1e-9:
                        problems.append(f"{name} {kind} finger {width:g} um is above the largest "
                                        f"{kind} finger of the frame, {largest[kind]:g} um")
        return problems



FRAME = Frame()


def finger_limits(frame=FRAME, rules=None):
    """Largest (nmos, pmos) finger widths of a frame, um."""
    return frame.finger_limits(rules or load_rules())


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)
