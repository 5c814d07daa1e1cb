import pytest

from sera import circuits
from sera.cells import SLICES, record
from sera.layout import chain, orient, track_nets


@pytest.mark.parametrize("name", SLICES + ("sera_fa_even_2",))
@pytest.mark.parametrize("fingers", [None, 1, 2, 3])
def test_every_strip_shares_its_diffusion(name, fingers):
    circuit = record(name).circuit(fingers)
    assert sorted(t.name for strip in circuit.strips for pair in strip for t in pair) == \
        sorted(t.name for t in circuit.transistors())
    for strip in circuit.strips:
        run = chain(strip)
        assert run is not None, [t.name for pair in strip for t in pair]
        assert sorted(n.name for n, _, _, _ in run) == sorted(n.name for n, p in strip for _ in range(n.fingers))
        for index in (0, 1):
            nets = [track_nets(leg[index], leg[index + 2]) for leg in run]
            assert all(left[-1] == right[0] for left, right in zip(nets, nets[1:]))


UNIFORM = circuits.Sizing(generate_n=None, generate_p=None, generate_fingers=None)


def test_carry_strip_follows_its_euler_path():
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB", size=UNIFORM)
    row = [pair[0] for pair in circuits.core_strips(core, UNIFORM)[0]]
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


def test_two_finger_carry_run_is_searched():
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB", size=UNIFORM, fingers=2)
    run = chain(circuits.core_strips(core, UNIFORM)[0])
    assert [n.gate for n, _, _, _ in run] == ["B", "B", "A", "CI", "A", "A", "B", "B", "CI", "A"]
    assert all(n.fingers == 1 and n.width == UNIFORM.carry_n for n, _, _, _ in run)


def test_split_carry_stage_chains_apart():
    size = circuits.Sizing(generate_n=0.5, generate_p=0.74, generate_fingers=1)
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB", size=size, fingers=2, generate_fingers=1)
    generate, ripple = circuits.core_strips(core, size)[:2]
    assert [n.gate for n, _, _, _ in chain(generate)] == ["B", "A"]
    assert [n.gate for n, _, _, _ in chain(ripple)] == ["CI", "CI", "A", "A", "B", "B"]


def test_run_that_cannot_share_in_any_order():
    core = circuits.mirror_core("A", "B", "CI", "SB", "COB")
    assert chain([core[0], core[7]]) is None
