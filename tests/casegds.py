import re

import klayout.db as db

from sera.frame import LAYERS, UM


def build(case, path):
    """GDS of a test case: boxes and labels by layer name, in um."""
    layout = db.Layout()
    layout.dbu = 1 / UM
    cell = layout.create_cell(case["cell"])
    for name, boxes in case["boxes"].items():
        layer = layout.layer(*LAYERS[name])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(layer).insert(db.Box(*(round(v * UM) for v in (x1, y1, x2, y2))))
    for name, texts in case.get("labels", {}).items():
        layer = layout.layer(*LAYERS[name])
        for text, x, y in texts:
            cell.shapes(layer).insert(db.Text(text, db.Trans(round(x * UM), round(y * UM))))
    layout.write(str(path))
    return path


def points(problems):
    return [tuple(map(float, re.search(r"at \(([-\d.]+), ([-\d.]+)\)", p).groups())) for p in problems]
