import heapq
import random


class RouteError(Exception):
    pass


M2, M3 = 2, 3
VIA_COST = 3
CLAIMED_COST = 30


class Grid:
    """Metal2 runs along columns, Metal3 along rows; nets keep one free node between them on a track."""

    def __init__(self, columns, m2_rows, m3_rows):
        self.columns = columns
        self.rows = {M2: set(m2_rows), M3: set(m3_rows)}
        self.owner = {}
        self.blocked = set()
        self.halo = set()

    def valid(self, node):
        layer, column, row = node
        return (0 <= column < self.columns and row in self.rows[layer] and node not in self.blocked
                and node not in self.halo)

    def along(self, node):
        layer, column, row = node
        if layer == M2:
            return [(layer, column, row - 1), (layer, column, row + 1)]
        return [(layer, column - 1, row), (layer, column + 1, row)]

    def free_for(self, node, net):
        if not self.valid(node):
            return False
        if self.owner.get(node, net) != net:
            return False
        return all(self.owner.get(other, net) == net for other in self.along(node))

    def neighbours(self, node):
        layer, column, row = node
        yield from ((other, 1) for other in self.along(node))
        yield ((M3 if layer == M2 else M2, column, row), VIA_COST)


class Router:
    def __init__(self, grid, seed=1, attempts=40):
        self.grid = grid
        self.seed = seed
        self.attempts = attempts

    def route(self, nets, fixed, first=(), shielded=(), pieces=()):
        """nets: {net: [set of candidate Metal2 nodes per terminal]}; fixed: {node: net} taken before routing.

        Nets in first are routed before the others, and the Metal3 rows beside a shielded net are kept
        free of every net routed after it. Each set of fixed nodes in pieces is a wire of its own that the
        net must reach, apart from the net's other fixed nodes.
        """
        self.shielded = set(shielded)
        self.pieces = [set(piece) for piece in pieces]
        # the first half of the retries reorders each group apart, so that the first nets stay ahead;
        # only the second half may move a failed net before them, and ahead records it
        head = [net for net in first if net in nets]
        leading = set(head)
        rest = sorted((net for net in nets if net not in head), key=lambda net: -len(nets[net]))
        shuffle = random.Random(self.seed)
        last = None
        for attempt in range(self.attempts):
            order = head + rest
            try:
                owner, chosen = self._route_all(nets, fixed, order)
                lead = min((order.index(net) for net in leading), default=0)
                self.ahead = order[:lead]
                return owner, chosen
            except RouteError as error:
                last = error
                failed = error.args[1] if len(error.args) > 1 else None
                if attempt < self.attempts // 2:
                    for group in (head, rest):
                        if failed in group:
                            group.remove(failed)
                            group.insert(0, failed)
                elif failed in order:
                    order.remove(failed)
                    order.insert(0, failed)
                    head, rest = [], order
                if attempt % 4 == 3:
                    shuffle.shuffle(rest)
        raise RouteError(f"no route after {self.attempts} attempts: {last.args[0]}")

    def _route_all(self, nets, fixed, order):
        grid = self.grid
        grid.owner = dict(fixed)
        grid.halo = set()
        claims = {}
        for net, terminals in nets.items():
            for candidates in terminals:
                for node in candidates:
                    claims.setdefault(node, set()).add(net)
        chosen = {net: [] for net in nets}
        for net in order:
            tree = {node for node, owner in fixed.items() if owner == net}
            pending = [set(c) for c in nets[net]]
            for piece in self.pieces:
                if piece <= tree:
                    tree -= piece
                    pending.append(set(piece))
            if not tree and not pending:
                raise RouteError(f"net {net} has no terminal", net)
            if not tree:
                first = pending.pop(0)
                start = next((node for node in sorted(first) if grid.free_for(node, net)), None)
                if start is None:
                    raise RouteError(f"net {net}: no free terminal node", net)
                tree = {start}
                chosen[net].append(start)
            while pending:
                path, reached = self._search(net, tree, pending, claims)
                if path is None:
                    raise RouteError(f"net {net}: cannot reach {len(pending)} terminal(s)", net)
                tree |= set(path)
                for candidates in [c for c in pending if reached in c]:
                    pending.remove(candidates)
                chosen[net].append(reached)
                for node in path:
                    grid.owner[node] = net
            for node in tree:
                grid.owner[node] = net
            self._widen(net)
            if net in self.shielded:
                self._shield(net)
        self._close_gaps()
        return dict(grid.owner), chosen

    def _search(self, net, tree, pending, claims):
        grid = self.grid
        targets = set().union(*pending)
        frontier = [(0, node) for node in sorted(tree)]
        heapq.heapify(frontier)
        cost = {node: 0 for node in tree}
        back = {}
        while frontier:
            spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, 1e9):
                continue
            if node in targets and node not in tree:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path, node
            if node in targets and node in tree:
                return [node], node
            for other, step in grid.neighbours(node):
                if not grid.free_for(other, net):
                    continue
                extra = CLAIMED_COST if claims.get(other, {net}) - {net} else 0
                total = spent + step + extra
                if total < cost.get(other, 1e9):
                    cost[other] = total
                    back[other] = node
                    heapq.heappush(frontier, (total, other))
        return None, None

    def _widen(self, net):
        """Give every one-node piece a second node, for the metal's least area."""
        grid = self.grid
        for node in [n for n, owner in grid.owner.items() if owner == net]:
            if any(grid.owner.get(other) == net for other in grid.along(node)):
                continue
            options = [other for other in grid.along(node) if grid.free_for(other, net) and other not in grid.owner]
            if not options:
                raise RouteError(f"net {net}: no room to widen {node}", net)
            grid.owner[options[0]] = net

    def _shield(self, net):
        grid = self.grid
        for layer, column, row in [node for node, owner in grid.owner.items() if owner == net]:
            if layer != M3:
                continue
            for beside in ((M3, column, row - 1), (M3, column, row + 1)):
                if beside not in grid.owner:
                    grid.halo.add(beside)

    def _close_gaps(self):
        grid = self.grid
        for node, net in list(grid.owner.items()):
            ahead = grid.along(node)[1]
            beyond = grid.along(ahead)[1]
            if grid.owner.get(beyond) == net and ahead not in grid.owner and grid.valid(ahead):
                grid.owner[ahead] = net


def segments(owner):
    """Runs of one net along a track: [(net, layer, fixed index, first, last)]."""
    runs = []
    for layer in (M2, M3):
        nodes = sorted(((c, r) if layer == M2 else (r, c), net) for (l, c, r), net in owner.items() if l == layer)
        current = None
        for (track, position), net in nodes:
            if current and current[0] == net and current[2] == track and current[4] == position - 1:
                current[4] = position
            else:
                if current:
                    runs.append(tuple(current))
                current = [net, layer, track, position, position]
        if current:
            runs.append(tuple(current))
    return runs


def vias(owner):
    return sorted((c, r) for (l, c, r), net in owner.items() if l == M2 and owner.get((M3, c, r)) == net)
