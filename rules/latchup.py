import math
import os
import sys

import pya

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_input import arguments, open_cell, region, run  # noqa: E402

# LAYERS
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)

# IHP SG13G2 layout rules, section 7.2, rule LU.b
LIMIT = 20.0    # um

# The figure is the least radius, to one database unit, at which the grown ties cover the area. The disk is
# inscribed in its circle and its corners sit on the grid, so with 1 nm units the true distance is at most
# 0.8 nm above the figure and 2.2 nm below it, up to 100 um. Straight beside an axis-parallel tie edge the
# figure is exact, because the sweep of such an edge is exact.
SIDES = 1024
WORST = 5       # N+ areas listed


# GEOMETRY
def disk(radius):
    step = 2 * math.pi / SIDES
    return pya.Polygon([pya.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                        for k in range(SIDES)])


def uncovered(area, ties, radius):
    """The part of the area farther than the radius from every tie."""
    box = area.bbox()
    circle = disk(radius)
    grown = pya.Region()

    # Each tie edge swept across the radius, with a disk at its ends. The disks are built here rather than by
    # Region.minkowski_sum, which takes about 15 times as long on the same ties. Disks that cannot reach the
    # area are left out.
    for tie in ties.each():
        grown.insert(tie)
        for edge in tie.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal = pya.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            grown.insert(pya.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            if box.enlarged(radius, radius).contains(edge.p1):
                grown.insert(circle.moved(edge.p1.x, edge.p1.y))
    return area - grown.merged()


def on_boundary(polygon, x, y):
    """The point of the polygon's edges nearest to (x, y)."""
    best = None
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        length = (x2 - x1) ** 2 + (y2 - y1) ** 2
        share = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
        point = (x1 + share * (x2 - x1), y1 + share * (y2 - y1))
        gap = (point[0] - x) ** 2 + (point[1] - y) ** 2
        if best is None or gap < best[0]:
            best = (gap, point)
    return best[1]


# MEASUREMENT
def farthest(polygon, ties):
    """Greatest distance, in database units, from a point of the polygon to the nearest tie, and that point.

    None if the ties grown to the bound do not cover the polygon.
    """
    area = pya.Region(polygon)
    box = polygon.bbox()
    corners = [box.p1, box.p2, pya.Point(box.left, box.top), pya.Point(box.right, box.bottom)]

    # Every point of the area is within the farthest corner from any one tie vertex, so that radius covers it
    # once it is stretched for the disk's flat sides.
    reach = min(max(corner.distance(next(tie.each_point_hull())) for corner in corners) for tie in ties.each())
    high = math.ceil(reach / math.cos(math.pi / SIDES)) + 2
    near = ties.interacting(pya.Region(box.enlarged(high, high)))
    if not uncovered(area, near, high).is_empty():
        return None

    # bisection
    low, left = 0, area
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(area, near, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest

    # The leftover at the last uncovered radius holds the farthest point. Its largest piece is taken, and its
    # centre is moved onto the area's edge, where the farthest point lies.
    piece = max(left.each(), key=lambda part: (part.area(), -part.bbox().left, -part.bbox().bottom))
    centre = piece.bbox().center()
    return high, on_boundary(polygon, centre.x, centre.y)


# CHECK
def check(layout, cell, problems):
    dbu = layout.dbu

    def fail(message):
        problems.append(message)
        print(f"  FAIL {message}")

    def um(value):
        return f"{value * dbu:.3f}"

    def box_text(box):
        return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um"

    # flatten, since the devices sit in PCell instances
    layout.flatten(cell.cell_index(), -1, True)

    # N+ areas and substrate ties in the p-well
    activ, psd, nsd_block = region(layout, cell, ACTIV), region(layout, cell, PSD), region(layout, cell, NSD_BLOCK)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = ((activ - (psd + nsd_block)) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    print(f"N+ areas: {nplus.count()}, substrate ties: {ties.count()}")
    if nplus.is_empty():
        fail(f"no N+ area in cell {cell.name}, nothing to measure")
        return
    if ties.is_empty():
        fail(f"no substrate tie in cell {cell.name}, N+ areas unmeasured: {nplus.count()}")
        return

    # distance of each area
    found = []
    for polygon in nplus.each():
        result = farthest(polygon, ties)
        if result is None:
            fail(f"N+ area {box_text(polygon.bbox())} is not covered by the ties grown to its bound, no figure")
            return
        found.append((*result, polygon.bbox()))
    found.sort(key=lambda item: (-item[0], item[2].left, item[2].bottom))
    print(f"worst {min(WORST, len(found))} of {len(found)} N+ areas:")
    for distance, (x, y), box in found[:WORST]:
        print(f"  {um(distance)} um at ({um(x)}, {um(y)}) um, area {box_text(box)}")

    # greatest against the limit
    distance, (x, y), _ = found[0]
    print(f"greatest distance {um(distance)} um at ({um(x)}, {um(y)}) um, limit {LIMIT:.3f} um")
    over = [item for item in found if item[0] > round(LIMIT / dbu)]
    if over:
        fail(f"greatest distance {um(distance)} um at ({um(x)}, {um(y)}) um is over the limit of {LIMIT:.3f} um, "
             f"N+ areas over: {len(over)} of {len(found)}")


# MAIN
def main(values):
    path, cell_name = arguments(values)
    layout, cell = open_cell(path, cell_name)
    print(f"latchup: cell {cell.name} of {path}")
    problems = []
    check(layout, cell, problems)
    return not problems


run("LATCHUP", lambda: main(globals()))
