# =============================================================================
# lugsize/layout/arrays.py
# Finger orders and diffusion sharing in one row
# =============================================================================
"""Which device each gate of a row belongs to, and which way it faces.

A row is a list of fingers, each with a drain, a gate and a source net. Two
neighbours share one diffusion contact when the nets that face each other
are equal and the kit's spacing allows it; elsewhere the diffusion breaks.
`orient` chooses each finger's direction so that the row breaks least.
"""

from dataclasses import dataclass

from lugsize.kit.drawing import LayoutError


# -----------------------------------------------------------------------------
# Orders
# -----------------------------------------------------------------------------
def common_centroid(first, second, fingers):
    """Finger order of two matched devices, mirror-symmetric about the row centre.

    Four fingers a side go as pairs sharing a drain (a a b b b b a a), which
    lets every contact be shared; two a side go one by one (a b b a).
    """
    if fingers < 1 or fingers % 2:
        raise LayoutError(f"{first}/{second}: a common-centroid row needs an even finger count, not {fingers}")
    if fingers % 4 == 0:
        return [first, first, second, second, second, second, first, first] * (fingers // 4)
    return [first, second, second, first] * (fingers // 2)


def interdigitated(first, second, fingers):
    """Two devices interleaved: common-centroid when the count allows.

    An odd count ends a b b a ... a b, which still shares every contact.
    """
    if fingers < 1:
        raise LayoutError(f"{first}/{second}: {fingers} fingers")
    if fingers % 2 == 0:
        return common_centroid(first, second, fingers)
    return [first, second, second, first] * (fingers // 2) + [first, second]


def swapped(order, first, second):
    """The same order with the two devices exchanged: the second row of a pair."""
    return [second if name == first else first if name == second else name for name in order]


def paired_rows(first, second, fingers, pairs):
    """Rows in swapped pairs (a b b a over b a a b): common-centroid in two dimensions.

    Each row holds as many fingers of one device as of the other, so both
    devices have their centroid at the middle of every pair of rows.
    """
    if fingers % 2 or pairs < 1 or fingers // 2 < pairs:
        raise LayoutError(f"{first}/{second}: {fingers} fingers don't fill {pairs} pairs of rows")
    rows = []
    for count in share(fingers // 2, pairs):
        order = interdigitated(first, second, count)
        rows += [order, swapped(order, first, second)]
    return rows


def share(total, parts):
    """total split into parts as evenly as possible, larger parts first."""
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def spread(counts):
    """Devices on one gate line, each spread about the row centre: a mirror with ratios.

    counts is [(name, fingers), ...]. Fingers go in pairs that share a drain.
    Each device's pairs are dealt two at a time to mirrored places from both
    ends inwards, the device with most left first; an odd pair of a device and
    its odd finger go in the middle, so every centroid sits near the centre.
    """
    for name, fingers in counts:
        if fingers < 1:
            raise LayoutError(f"{name}: {fingers} fingers")
    couples = {name: fingers // 4 for name, fingers in counts}
    left = []
    while any(couples.values()):
        name = max(couples, key=lambda each: couples[each])
        couples[name] -= 1
        left += [name, name]
    spare = [name for name, fingers in counts if fingers // 2 % 2]
    single = [name for name, fingers in counts if fingers % 2]
    half = (len(spare) + 1) // 2
    middle = [name for name in spare[:half] for _ in (0, 1)] + single \
        + [name for name in spare[half:] for _ in (0, 1)]
    return left + middle + left[::-1]


def grouped(counts):
    """Devices one after another, each whole: [(name, fingers), ...]."""
    order = []
    for name, fingers in counts:
        if fingers < 1:
            raise LayoutError(f"{name}: {fingers} fingers")
        order.extend([name] * fingers)
    return order


def centroid(rows, name):
    """Mean (x, y) of a device's fingers over rows of orders."""
    places = [(index, row) for row, order in enumerate(rows) for index, each in enumerate(order) if each == name]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


# -----------------------------------------------------------------------------
# Orientation
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Placed:
    """A finger as drawn: its nets left and right, and a break before it."""
    name:      str
    left:      str
    gate:      str
    right:     str
    shared:    bool           # shares its left contact with the finger before


def orient(fingers, can_share):
    """Face each finger to share the most contacts.

    fingers is a list of (name, drain, gate, source); can_share(i) tells
    whether fingers i - 1 and i may share a contact at all.
    """
    if not fingers:
        return []
    ways = [((drain, source), (source, drain)) for _, drain, _, source in fingers]
    cost = [[0, 0]]
    back = [[0, 0]]
    for index in range(1, len(fingers)):
        row, came = [], []
        for turn in (0, 1):
            left = ways[index][turn][0]
            options = []
            for before in (0, 1):
                joined = can_share(index) and ways[index - 1][before][1] == left
                options.append((cost[-1][before] + (0 if joined else 1), before))
            best = min(options)
            row.append(best[0])
            came.append(best[1])
        cost.append(row)
        back.append(came)
    turn = 0 if cost[-1][0] <= cost[-1][1] else 1
    turns = [turn]
    for index in range(len(fingers) - 1, 0, -1):
        turn = back[index][turn]
        turns.append(turn)
    turns.reverse()
    placed = []
    for index, ((name, _, gate, _), turn) in enumerate(zip(fingers, turns)):
        left, right = ways[index][turn]
        shared = index > 0 and can_share(index) and placed[-1].right == left
        placed.append(Placed(name, left, gate, right, shared))
    return placed


def breaks(placed):
    """How many times the diffusion breaks along a row."""
    return sum(1 for finger in placed[1:] if not finger.shared)
