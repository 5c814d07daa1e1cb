import pytest

from sera.router import M2, M3, Grid, RouteError, Router, segments


def column(*rows):
    return {(M2, 0, row) for row in rows}


def route(nets, fixed=None, columns=1, m2_rows=range(11), m3_rows=(), blocked=()):
    grid = Grid(columns, m2_rows, m3_rows)
    grid.blocked |= set(blocked)
    return Router(grid).route(nets, fixed or {})


def rows_of(owner, net):
    return sorted(row for (layer, _, row), owner_net in owner.items() if owner_net == net and layer == M2)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_nets_on_one_column_keep_a_free_node(order):
    terminals = {"a": [column(0), column(3)], "b": [column(4, 5), column(8)]}
    owner, chosen = route({net: terminals[net] for net in order})
    assert rows_of(owner, "a") == [0, 1, 2, 3]
    assert rows_of(owner, "b") == [5, 6, 7, 8]
    assert chosen["b"][0] == (M2, 0, 5)


@pytest.mark.parametrize("taken, widened", [(None, 2), (1, 4)])
def test_one_node_net_is_widened(taken, widened):
    fixed = {(M2, 0, taken): "other"} if taken is not None else {}
    owner, _ = route({"a": [column(3)]}, fixed)
    assert rows_of(owner, "a") == sorted([3, widened])


def test_widened_at_the_track_end():
    owner, _ = route({"a": [column(0)]})
    assert rows_of(owner, "a") == [0, 1]


def test_blocked_terminal_raises():
    with pytest.raises(RouteError):
        route({"a": [column(0), column(6)]}, blocked=[(M2, 0, 3)])


def test_foreign_net_in_the_way_raises():
    with pytest.raises(RouteError):
        route({"a": [column(0), column(6)]}, fixed={(M2, 0, 3): "b"})


@pytest.mark.parametrize("tree, reached, rows", [
    (0, 3, [0, 1, 2, 3]),
    (10, 8, [8, 9, 10]),
])
def test_nearest_candidate_is_taken(tree, reached, rows):
    owner, chosen = route({"a": [column(3, 8)]}, fixed={(M2, 0, tree): "a"})
    assert chosen["a"] == [(M2, 0, reached)]
    assert rows_of(owner, "a") == rows


@pytest.mark.parametrize("blocker, start", [(1, 7), (9, 2)])
def test_start_skips_a_node_next_to_another_net(blocker, start):
    owner, chosen = route({"a": [column(2, 7)]}, fixed={(M2, 0, blocker): "b"})
    assert chosen["a"] == [(M2, 0, start)]


@pytest.mark.parametrize("order", [("long", "short"), ("short", "long")])
def test_net_order_is_retried(order):
    terminals = {"long": [column(0), column(4)], "short": [column(2, 7), column(8)]}
    owner, _ = route({net: terminals[net] for net in order})
    assert rows_of(owner, "long") == [0, 1, 2, 3, 4]
    assert rows_of(owner, "short") == [7, 8]


def test_crossing_uses_the_nearest_metal3_row():
    owner, _ = route({"a": [{(M2, 0, 0)}, {(M2, 2, 0)}]}, columns=3, m2_rows=range(3), m3_rows=range(3))
    assert [run for run in segments(owner) if run[1] == M3] == [("a", M3, 0, 0, 2)]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_crossing_moves_off_a_taken_row(order):
    terminals = {"a": [{(M2, 0, 0)}, {(M2, 2, 0)}], "b": [{(M3, 0, 0)}, {(M3, 1, 0)}]}
    owner, _ = route({net: terminals[net] for net in order}, columns=3, m2_rows=range(3), m3_rows=range(3))
    runs = [run for run in segments(owner) if run[1] == M3]
    assert ("b", M3, 0, 0, 1) in runs
    assert ("a", M3, 1, 0, 2) in runs


def test_segments_merge_runs():
    owner = {(M2, 0, row): "a" for row in (1, 2, 3, 5)}
    owner |= {(M2, 1, 1): "c", (M2, 1, 2): "d", (M3, 0, 1): "b", (M3, 1, 1): "b", (M3, 3, 1): "b"}
    assert sorted(segments(owner)) == sorted([
        ("a", M2, 0, 1, 3), ("a", M2, 0, 5, 5), ("c", M2, 1, 1, 1), ("d", M2, 1, 2, 2),
        ("b", M3, 1, 0, 1), ("b", M3, 1, 3, 3),
    ])


# carry nets: first, shielded, pieces

def m3_rows_of(owner, net):
    return sorted({row for (layer, _, row), owner_net in owner.items() if owner_net == net and layer == M3})


def beside_a_shield(shielded):
    grid = Grid(6, range(1, 5), range(1, 5))
    nets = {"c": [{(M2, 0, 2)}, {(M2, 5, 2)}], "d": [{(M2, 1, 1)}, {(M2, 4, 1)}]}
    return Router(grid).route(nets, {}, first=("c",), shielded=shielded)[0]


def test_shield_keeps_the_rows_beside_free():
    assert m3_rows_of(beside_a_shield(()), "d") == [1]
    owner = beside_a_shield(("c",))
    assert m3_rows_of(owner, "c") == [2]
    assert m3_rows_of(owner, "d") == [4]


def recording(fail_first):
    seen = []

    class Recording(Router):
        def _route_all(self, nets, fixed, order):
            seen.append(list(order))
            if fail_first and len(seen) == 1:
                raise RouteError(f"net {fail_first}: blocked", fail_first)
            return super()._route_all(nets, fixed, order)

    grid = Grid(4, range(1, 6), range(1, 6))
    nets = {"c": [{(M2, 0, 1)}, {(M2, 3, 1)}], "z": [{(M2, 0, 5)}, {(M2, 3, 5)}, {(M2, 1, 5)}]}
    return Recording, grid, nets, seen


@pytest.mark.parametrize("first", [("c",), ("z",)])
def test_first_nets_lead_the_order(first):
    router, grid, nets, seen = recording(None)
    router(grid).route(nets, {}, first=first)
    assert seen == [[first[0], ({"c", "z"} - set(first)).pop()]]


@pytest.mark.parametrize("failed", ["z", "c"])
def test_retry_keeps_the_first_nets_ahead(failed):
    router, grid, nets, seen = recording(failed)
    done = router(grid)
    done.route(nets, {}, first=("c",))
    assert [order[0] for order in seen] == ["c", "c"]
    assert done.ahead == []


def test_late_retry_may_move_a_net_ahead_and_says_so():
    router, grid, nets, seen = recording(None)

    class Late(router):
        def _route_all(self, nets, fixed, order):
            if len(seen) <= self.attempts // 2:
                seen.append(list(order))
                raise RouteError("net z: blocked", "z")
            return super()._route_all(nets, fixed, order)

    done = Late(grid)
    done.route(nets, {}, first=("c",))
    assert all(order[0] == "c" for order in seen[:done.attempts // 2])
    assert seen[-1][0] == "z" and done.ahead == ["z"]


def test_piece_is_joined_to_the_pin():
    grid = Grid(6, range(1, 4), range(1, 4))
    pin = {(M2, 0, 1), (M2, 0, 2)}
    piece = {(M2, 5, 1), (M2, 5, 2)}
    fixed = {node: "c" for node in pin | piece}
    owner, _ = Router(grid).route({"c": []}, fixed, pieces=[piece])
    assert m3_rows_of(owner, "c"), owner
    columns = {column for (layer, column, _), net in owner.items() if net == "c" and layer == M3}
    assert columns == set(range(6))
