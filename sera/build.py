import math
import os
import shutil
import time
from pathlib import Path

from . import circuits, cutcheck, ringcheck, tiecheck, views
from .cells import CELLS, SLICE_KINDS, cell_name, parse_name, record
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
    """Cell names at a drive: a slice named at drive 1 takes the drive's name."""
    if drive < 1:
        raise BuildError(f"drive {drive} is below the least drive, 1")
    names = []
    # the default library holds cells of other drives, which a build at another drive leaves out
    default = CELLS if drive == 1 else [name for name in CELLS if parse_name(name)[1] == 1]
    for name in cells or default:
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


def build_cell(name, out, pitch, fingers=None):
    out = Path(out)
    cell = record(name)
    circuit = cell.circuit(fingers)
    canvas, ahead = cell.draw(circuit, cell_width(cell, circuit, pitch), out / "devices")
    if ahead:
        print(f"note: {name}: {', '.join(ahead)} routed ahead of the carry nets, which are not shielded from them")

    # the ring, tie and cut checks run on the file as written, before it takes the real name
    gds = out / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(f".{name}.{os.getpid()}.tmp.gds")
    try:
        canvas.layout.write(str(temporary))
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
    for name in cells:
        build_cell(name, out, pitch, fingers)
    views.write_site_lef(out / "cells" / "sera_slice.lef")
    if publish:
        target = Path(publish)
        for name in cells:
            shutil.copytree(out / "cells" / name, target / name, dirs_exist_ok=True)
        shutil.copy(out / "cells" / "sera_slice.lef", target / "sera_slice.lef")
    print(f"built {len(cells)} cells at pitch {pitch:g} um in {time.monotonic() - started:.1f} s")
    return pitch
