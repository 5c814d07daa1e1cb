import os

import pytest

from sera.devices import Device, DeviceError, generate

STAND_IN_OUTPUT = "magic stand-in: cannot open technology nokit"


def install_failing_magic(folder, monkeypatch):
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\necho '{STAND_IN_OUTPUT}'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_failing_magic_raises(tmp_path, monkeypatch):
    install_failing_magic(tmp_path / "bin", monkeypatch)
    with pytest.raises(DeviceError) as error:
        generate(Device("nmos", 0.74), tmp_path / "devices")
    assert STAND_IN_OUTPUT in str(error.value)
    assert not list((tmp_path / "devices").glob("*.gds"))


def test_impossible_width_raises(tmp_path):
    with pytest.raises(DeviceError) as error:
        generate(Device("nmos", 0.0), tmp_path / "devices")
    assert "Mos width must be" in str(error.value)


def test_cached_device_skips_magic(tmp_path, monkeypatch):
    cache = tmp_path / "devices"
    device = Device("nmos", 0.74)
    first = generate(device, cache)
    stamp = first.stat().st_mtime_ns

    install_failing_magic(tmp_path / "bin", monkeypatch)
    assert generate(device, cache) == first
    assert first.stat().st_mtime_ns == stamp
