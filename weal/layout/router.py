"""Lanes and tracks: risers on met3 that stand at one net's x, and met2 tracks that join them."""

from bisect import bisect_left, bisect_right

from weal.errors import WealError

SEARCH_LIMIT = 200000


class _GiveUp(Exception):
    pass


def assign_lanes(terminals, positions, fixed=None, limit=SEARCH_LIMIT, apart=()):
    """Gives every terminal a lane of its own net, where each lane position holds one net.

    terminals: (key, net, low, high), the terminal reaching any position from low to high.
    positions: the lane positions, ascending. fixed: {position: net} taken beforehand.
    apart: pairs of nets with at least two other positions between their lanes.
    Returns ({position: net}, {key: position}), or None when no assignment exists
    within the search limit.
    """
    positions = sorted(positions)
    neighbours = {position: positions[max(0, index - 2):index] + positions[index + 1:index + 3]
                  for index, position in enumerate(positions)}
    shunned = {}
    for first, second in apart:
        shunned.setdefault(first, set()).add(second)
        shunned.setdefault(second, set()).add(first)

    def beside(position, net):
        return any(owner.get(other) in shunned.get(net, ()) for other in neighbours[position])

    table = []
    for key, net, low, high in terminals:
        start, stop = bisect_left(positions, low), bisect_right(positions, high)
        table.append((key, net, positions[start:stop]))
    options = [set(candidates) for _, _, candidates in table]
    owner = dict(fixed or {})
    steps = 0

    def solve(open_terminals):
        nonlocal steps
        steps += 1
        if steps > limit:
            raise _GiveUp
        rest, best = [], None
        for index in open_terminals:
            _, net, candidates = table[index]
            if any(owner.get(position) == net for position in candidates):
                continue
            free = [position for position in candidates if position not in owner and not beside(position, net)]
            if not free:
                return False
            rest.append(index)
            if best is None or len(free) < len(best[1]):
                best = (index, free)
        if not rest:
            return True

        index, free = best
        net = table[index][1]

        # first the positions that serve most open terminals of this net and block fewest of others
        def rank(position):
            same = sum(1 for other in rest if table[other][1] == net and position in options[other])
            blocked = sum(1 for other in rest if table[other][1] != net and position in options[other])
            return -same, blocked, position
        for position in sorted(free, key=rank):
            owner[position] = net
            if solve(rest):
                return True
            del owner[position]
        return False

    try:
        if not solve(range(len(table))):
            return None
    except _GiveUp:
        return None
    chosen = {}
    for key, net, candidates in table:
        chosen[key] = next(position for position in candidates if owner.get(position) == net)
    return owner, chosen


def assign_tracks(spans, space):
    """Left-edge channel assignment: {net: (x0, x1)} to ({net: track index}, track count).

    Spans on one track keep at least space between them.
    """
    ends, tracks = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if x1 < x0:
            raise WealError(f"internal: span of {net} runs backwards")
        for index, end in enumerate(ends):
            if end + space <= x0:
                ends[index] = x1
                tracks[net] = index
                break
        else:
            ends.append(x1)
            tracks[net] = len(ends) - 1
    return tracks, len(ends)
