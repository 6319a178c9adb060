#!/usr/bin/env python3
"""Unit placement and track slots of one side's capacitor array, read by layout/cdac.tcl.

Prints one line a unit of the 36 by 36 grid: column, row, net and track slot
(-1 for the dummy rings, whose plates reach VSSA on metal4).
"""

import random
import sys

PLACEMENT_SEED = 2027
SIDE = 32
HALF = SIDE // 2
RING = 2
SLOTS = 16

THERMOMETER = [f"T{j}" for j in range(1, 32)]
LINE = {name: f"BOT{index}" for index, name in enumerate(THERMOMETER + ["B1", "B2", "B4", "B8", "B16", "BT", "CE"])}
LINE["S"] = "VSSA"


def quad(qx, qy):
    xs = (HALF - 1 - qx, HALF + qx)
    ys = (HALF - 1 - qy, HALF + qy)
    return [(x, y) for x in xs for y in ys]


def placement(seed=PLACEMENT_SEED):
    rnd = random.Random(seed)
    grid = {}
    quads = [(qx, qy) for qx in range(HALF) for qy in range(HALF)]

    # binary bits, BT and CE about the centre
    grid[(HALF - 1, HALF - 1)] = grid[(HALF, HALF)] = "B2"
    grid[(HALF, HALF - 1)] = "B1"
    grid[(HALF - 1, HALF)] = "BT"
    centre = sorted(quads, key=lambda q: (max(q), q))[:10]
    for q, name in zip(centre[1:], ["B4", "B8", "B8", "CE", "CE"] + ["B16"] * 4):
        for p in quad(*q):
            grid[p] = name

    # nearest ring for the odd units, corners for the spares
    free = sorted((q for q in quads if q not in centre), key=lambda q: (q[0] ** 2 + q[1] ** 2, q))
    odd, free = free[:9], free[9:]
    spare, free = free[-5:], free[:-5]
    for q in spare:
        for p in quad(*q):
            grid[p] = "S"

    # seven whole quads of each thermometer element at random
    rnd.shuffle(free)
    names = [name for name in THERMOMETER for _ in range(7)]
    rnd.shuffle(names)
    for q, name in zip(free, names):
        for p in quad(*q):
            grid[p] = name

    # one diagonal pair and one unit near the centre each
    pairs = []
    for q in free[len(names):] + odd[-1:]:
        p = quad(*q)
        pairs += [(p[0], p[3]), (p[1], p[2])]
    singles = [p for q in odd[:-1] for p in quad(*q)] + [pairs[-1][0], pairs[-1][1]]
    pairs = pairs[:31]
    rnd.shuffle(pairs)
    for (a, b), name in zip(pairs, THERMOMETER):
        grid[a] = grid[b] = name
    rnd.shuffle(singles)
    for p, name in zip(singles, THERMOMETER + ["S"] * 3):
        grid[p] = name

    assert len(grid) == SIDE * SIDE
    return grid


def slots(grid):
    """Track slot of each unit: one slot per net in each half row, the longest tracks in the middle.

    A track in an outer slot runs beside the top-plate bar over the gap between rows,
    so the short tracks of each half row take the outer slots.
    """
    order = sorted(range(SLOTS), key=lambda s: abs(s - (SLOTS - 1) / 2))
    slot = {}
    for y in range(SIDE):
        for half in (range(HALF), range(HALF, SIDE)):
            reach = {}
            for x in half:
                name = grid[(x, y)]
                length = -1 if name == "S" else min(x, SIDE - 1 - x)
                reach[name] = max(reach.get(name, -1), length)
            nets = sorted(reach, key=lambda n: (-reach[n], n))
            if len(nets) > SLOTS:
                raise SystemExit(f"row {y} needs {len(nets)} tracks, more than {SLOTS}")
            for x in half:
                slot[(x, y)] = order[nets.index(grid[(x, y)])]
    return slot


def main():
    grid = placement()
    slot = slots(grid)
    for row in range(SIDE + 2 * RING):
        for column in range(SIDE + 2 * RING):
            p = (column - RING, row - RING)
            if p in grid:
                print(column, row, LINE[grid[p]], slot[p])
            else:
                print(column, row, "VSSA", -1)


if __name__ == "__main__":
    sys.exit(main())
