import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .frame import LAYERS, kit_root


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str  # nmos or pmos
    w: float  # per finger, um
    l: float = 0.13
    nf: int = 1

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    @property
    def key(self):
        return f"{self.kind}_w{self.w:.3f}_l{self.l:.3f}_nf{self.nf}_open".replace(".", "p")

    def params(self):
        # open gates and no vias: the layout joins the n and p gates in poly and draws the wiring above Metal1
        return {"w": f"{self.w:g}", "l": f"{self.l:g}", "nf": str(self.nf), "m": "1",
                "topc": "0", "botc": "0", "viasrc": "0", "viadrn": "0", "viagate": "0"}


SCRIPT = """load sera_devices
box 0 0 0 0
set params [dict merge [sg13g2::{model}_defaults] {{{params}}}]
magic::gencell sg13g2::{model} {name} {{*}}$params
select top cell
gds write {out}
quit -noprompt
"""


def magicrc():
    return kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"


def generate(device, cache):
    """GDS of one device from the kit's Magic generator, cached by its parameters."""
    cache = Path(cache).resolve()
    cache.mkdir(parents=True, exist_ok=True)
    target = cache / f"{device.key}.gds"
    if target.exists():
        return target
    params = " ".join(f"{key} {value}" for key, value in device.params().items())
    with tempfile.TemporaryDirectory(dir=cache) as work:
        out = Path(work) / "device.gds"
        script = Path(work) / "gencell.tcl"
        script.write_text(SCRIPT.format(model=device.model, params=params, name=device.key, out=out))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                             cwd=work, capture_output=True, text=True, timeout=300,
                             env=dict(os.environ, HOME=work))
        log = run.stdout + run.stderr
        if run.returncode != 0 or not out.exists():
            raise DeviceError(f"magic failed on {device.key} (exit {run.returncode}):\n{log}")
        try:
            normalise(out, device)
        except DeviceError as error:
            raise DeviceError(f"{error}\n{log}") from None
        os.replace(out, target)
    return target


def normalise(path, device):
    """Keep the device cell alone, named by its key, without the generator's terminal labels."""
    layout = db.Layout()
    layout.read(str(path))
    devices = [cell for cell in layout.each_cell() if cell.name.startswith(device.model)]
    if len(devices) != 1:
        raise DeviceError(f"magic wrote {len(devices)} device cells for {device.key}")
    cell = devices[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            cell.shapes(index).clear()
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)
    cell.name = device.key
    activ = db.Region(cell.shapes(layout.layer(*LAYERS["Activ"]))).merged()
    gates = activ & db.Region(cell.shapes(layout.layer(*LAYERS["GatPoly"])))
    height = activ.bbox().height() * layout.dbu
    if gates.count() != device.nf or abs(height - device.w) > 0.003:
        raise DeviceError(f"magic drew {gates.count()} gates of {height:.3f} um for {device.key}")
    layout.write(str(path))

