import pytest

from sera import circuits
from sera.layout import orient, track_nets


@pytest.mark.parametrize("name", circuits.SLICES)
def test_every_strip_shares_its_diffusion(name):
    circuit = circuits.build(name)
    assert sorted(t.name for strip in circuit.strips for pair in strip for t in pair) == \
        sorted(t.name for t in circuit.transistors())
    for strip in circuit.strips:
        for index in (0, 1):
            row = [pair[index] for pair in strip]
            flips = orient(row)
            assert flips is not None, [t.name for t in row]
            nets = [track_nets(t, flip) for t, flip in zip(row, flips)]
            assert all(left[-1] == right[0] for left, right in zip(nets, nets[1:]))


def test_carry_strip_follows_its_euler_path():
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB")
    row = [pair[0] for pair in circuits.core_strips(core)[0]]
    nets = [track_nets(t, flip) for t, flip in zip(row, orient(row))]
    path = [nets[0][0]] + [strip[-1] for strip in nets]
    assert path == ["VSS", "nc1", "COB", "nc2", "VSS", "nc2"]
    assert [t.gate for t in row] == ["B", "A", "CI", "A", "B"]


def test_order_that_cannot_share_is_refused():
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB")
    row = [core[0][0], core[7][0]]  # COB-nc1 then ns2-VSS: no common net
    assert orient(row) is None


def test_two_finger_device_keeps_its_outer_net():
    device = circuits.Transistor("MN1", "nmos", "Y", "A", "VSS", 1.48, 2)
    assert track_nets(device, False) == ["Y", "VSS", "Y"]
    assert track_nets(device, True) == ["VSS", "Y", "VSS"]
