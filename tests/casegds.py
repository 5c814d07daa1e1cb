import re
import subprocess
import sys
from pathlib import Path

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


def check_command(main, module, good, bad, cell, rule, capsys):
    """Exit codes of a layout check's command line: 0 clean, 1 with problems, 2 when it cannot check."""
    assert main([str(good)]) == 0
    assert f": {cell}: ok" in capsys.readouterr().out
    assert main([str(bad), cell]) == 1
    assert f"{cell}: {rule}" in capsys.readouterr().out
    assert main([str(good.with_name("none.gds"))]) == 2
    assert main([str(good), "NOPE"]) == 2
    assert main([]) == 2
    run = subprocess.run([sys.executable, "-m", f"sera.{module}", str(bad)], cwd=Path(__file__).parent.parent,
                         capture_output=True, text=True)
    assert run.returncode == 1 and f"{cell}: {rule}" in run.stdout
