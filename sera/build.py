import math
import os
import shutil
import time
from pathlib import Path

from . import arrays, biascheck, circuits, cutcheck, ringcheck, tiecheck, views
from .cells import CELLS, ENDCAP, SLICE_KINDS, cell_name, parse_name, record
from .frame import FRAME, load_rules


class BuildError(Exception):
    pass


def least_width(circuit, frame=FRAME, right_columns=None):
    tracks = sum(sum(nmos.fingers for nmos, _ in strip) + 1 for strip in circuit.strips)
    return frame.least_width(tracks, right_columns)


def cell_width(cell, circuit, pitch):
    """Width of a cell: its own sites, whole pitches for a slice, else the least width that holds it."""
    if cell.sites is not None:
        return round(cell.sites * FRAME.site_width, 3)
    least = least_width(circuit, right_columns=cell.right_columns)
    if not cell.pitched:
        return least
    return round(math.ceil(least / pitch - 1e-9) * pitch, 3)


def default_pitch(drive=1, fingers=None, size=None):
    return max(least_width(record(cell_name(kind, drive)).circuit(fingers, size)) for kind in SLICE_KINDS)


def cell_names(cells, drive):
    """Cell names at a drive: a slice named at drive 1 takes the drive's name; an array brings its slices."""
    if drive < 1:
        raise BuildError(f"drive {drive} is below the least drive, 1")
    names = []
    # the default library holds cells of other drives, which a build at another drive leaves out
    default = CELLS + arrays.ARRAYS if drive == 1 else [name for name in CELLS if parse_name(name)[1] == 1]
    given = list(cells or default)
    wanted = [name for name in given if arrays.is_array(name)]
    if wanted and drive != 1:
        raise BuildError(f"the arrays are tiled from drive-1 slices, but the drive is {drive}")
    for name in wanted:
        try:
            arrays.array(name)
        except arrays.ArrayError as error:
            raise BuildError(str(error)) from None
    slices = [name for name in (arrays.EVEN, arrays.ODD, ENDCAP) if wanted and name not in given]
    for name in slices + [name for name in given if not arrays.is_array(name)]:
        try:
            kind, given = parse_name(name)
        except ValueError as error:
            raise BuildError(str(error)) from None
        if drive == 1:
            names.append(name if given != 1 else cell_name(kind, 1))
            continue
        if given != 1 and given != drive:
            raise BuildError(f"{name} is a drive-{given} cell, but the drive is {drive}")
        names.append(cell_name(kind, drive))
    names += wanted
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise BuildError(f"{', '.join(twice)} named twice at drive {drive}")
    return names


def check_parameters(cells, pitch, drive, fingers):
    cells = cell_names(cells, drive)
    if fingers is not None and fingers < 1:
        raise BuildError(f"fingers {fingers} is below the least finger count, 1")
    site = round(FRAME.site_width * 1000)
    if round(pitch * 1000) % site:
        raise BuildError(f"pitch {pitch:g} um is not a multiple of the {FRAME.site_width:g} um site")
    for name in cells:
        if arrays.is_array(name):
            continue
        cell = record(name)
        # the slices of the build's own drive set the pitch; a slice of another drive takes whole pitches
        if cell.pitched and cell.drive == drive:
            least = least_width(cell.circuit(fingers))
            if pitch < least - 1e-9:
                raise BuildError(f"pitch {pitch:g} um is too small for {name}; the least pitch is {least:g} um")


def write_atomic(target, write):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(f".{target.stem}.{os.getpid()}.tmp{target.suffix}")
    try:
        write(temporary)
        os.replace(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)


def checked_write(write, gds, name):
    """Write a layout through the ring, tie and cut checks, which run on the file before it takes its name."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(f".{name}.{os.getpid()}.tmp.gds")
    try:
        write(temporary)
        problems = ringcheck.check_rings(temporary, name)
        if problems:
            raise BuildError("ring check failed:\n" + "\n".join(problems))
        problems = tiecheck.check_ties(temporary, name)
        if problems:
            raise BuildError("tie check failed:\n" + "\n".join(problems))
        problems = cutcheck.check_cuts(temporary, name)
        if problems:
            raise BuildError("cut check failed:\n" + "\n".join(problems))
        os.replace(temporary, gds)
    finally:
        temporary.unlink(missing_ok=True)


def build_array(name, out, pitch, landings):
    out = Path(out)
    arr = arrays.array(name)
    missing = [cell for cell in (arrays.EVEN, arrays.ODD) if cell not in landings]
    if missing:
        raise BuildError(f"{name}: {', '.join(missing)} not drawn in this build")
    sources = {cell: out / "gds" / f"{cell}.gds" for cell in (arrays.EVEN, arrays.ODD, ENDCAP)}
    gds = out / "gds" / f"{name}.gds"

    def write(path):
        arrays.draw(arr, pitch, sources, landings, path)
        problems = biascheck.check_bias(path, name)
        if problems:
            raise BuildError("bias check failed:\n" + "\n".join(problems))

    checked_write(write, gds, name)
    views_dir = out / "cells" / name
    write_atomic(views_dir / f"{name}.cdl", lambda path: path.write_text(arrays.cdl(arr)))
    pins = {port.name: (port.direction.upper(), port.use.upper()) for port in arr.ports}
    views.write_cell_lef(gds, name, views_dir / f"{name}.lef", pins, cell_class="BLOCK", site=None, symmetry=None)
    write_atomic(views_dir / f"{name}.v", lambda path: path.write_text(arrays.verilog(arr)))
    return gds


def build_cell(name, out, pitch, fingers=None, landings=None):
    out = Path(out)
    cell = record(name)
    circuit = cell.circuit(fingers)
    canvas, ahead = cell.draw(circuit, cell_width(cell, circuit, pitch), out / "devices")
    if landings is not None and hasattr(canvas, "landings"):
        landings[name] = canvas.landings
    if ahead:
        print(f"note: {name}: {', '.join(ahead)} routed ahead of the carry nets, which are not shielded from them")

    gds = out / "gds" / f"{name}.gds"
    checked_write(lambda path: canvas.layout.write(str(path)), gds, name)

    views_dir = out / "cells" / name
    write_atomic(views_dir / f"{name}.cdl", lambda path: path.write_text(circuits.cdl(circuit, ports=cell.ports)))
    views.write_record_lef(gds, cell, views_dir / f"{name}.lef")
    views.write_record_verilog(views_dir / f"{name}.v", cell)
    return gds


def build(cells, out="build", pitch=None, drive=1, fingers=None, publish=None):
    cells = cell_names(cells, drive)
    pitch = pitch if pitch is not None else default_pitch(drive, fingers)
    check_parameters(cells, pitch, drive, fingers)
    problems = FRAME.check(load_rules())
    if problems:
        raise BuildError("frame breaks the kit's rules:\n" + "\n".join(problems))
    out = Path(out)
    started = time.monotonic()
    landings = {}
    for name in cells:
        if arrays.is_array(name):
            build_array(name, out, pitch, landings)
        else:
            build_cell(name, out, pitch, fingers, landings)
    views.write_site_lef(out / "cells" / "sera_slice.lef")
    if publish:
        target = Path(publish)
        for name in cells:
            shutil.copytree(out / "cells" / name, target / name, dirs_exist_ok=True)
        shutil.copy(out / "cells" / "sera_slice.lef", target / "sera_slice.lef")
    print(f"built {len(cells)} cells at pitch {pitch:g} um in {time.monotonic() - started:.1f} s")
    return pitch
