import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "rules"))
from check_input import CheckError, arguments, open_cell, region  # noqa: E402

# LAYERS
ACTIV, GATPOLY, PSD, NWELL, THICK_OXIDE = (1, 0), (5, 0), (14, 0), (31, 0), (44, 0)
MIM, TOP_METAL1 = (36, 0), (126, 0)
DEVICE_LAYERS = (ACTIV, GATPOLY, PSD, NWELL, THICK_OXIDE)

# GENERATOR CONSTANTS
# From crisp/layout.py, which cannot be imported here because it draws on import.
ARRAY_MARGIN = 10.0          # array edge to the cell edge
ARRAY_GAP = 2.0              # gap beside a dummy
CHANNEL_TO_ARRAY = 4.0       # least rise from the top channel's upper side to the array

AREA_LIMIT = 40000.0         # um2, the stretch row
ROWS = ("rail and nmos row", "channel nmos-pmos", "pmos row", "channel pmos-pair", "pair row",
        "channel pair-array", "gate-bias row", "gap to the array")


def spans(values, join=0):
    """Merge intervals that overlap or lie within JOIN of each other."""
    merged = []
    for low, high in sorted(values):
        if merged and low <= merged[-1][1] + join:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def boxes(layer_region, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in layer_region.each()]


# ARRAY
def array_geometry(units):
    if len(units) != 24:
        raise CheckError(f"{len(units)} MIM shapes, where the array has 24 units (2 by 4 core and 16 dummies)")
    widths = {round(box.width(), 3) for box in units}
    heights = {round(box.height(), 3) for box in units}
    if len(widths) != 1 or len(heights) != 1:
        raise CheckError(f"MIM units of unequal size: widths {sorted(widths)}, heights {sorted(heights)} um")
    xs = sorted({round(box.left, 3) for box in units})
    ys = sorted({round(box.bottom, 3) for box in units})
    if len(xs) != 6 or len(ys) != 4:
        raise CheckError(f"MIM units on a {len(xs)} by {len(ys)} grid, not 6 by 4")
    return xs, ys, widths.pop(), heights.pop()


def gap_strips(starts, size, low, high, horizontal):
    """The gaps between neighbouring units along one axis, as boxes across the whole array."""
    strips = []
    for first, second in zip(starts, starts[1:]):
        if horizontal:
            strips.append(pya.DBox(low, first + size, high, second))
        else:
            strips.append(pya.DBox(first + size, low, second, high))
    return strips


def fenced(strip, fences, dbu):
    """True if TopMetal1 runs along at least half of the gap."""
    inside = fences & pya.Region(strip.to_itype(dbu))
    length = max(strip.width(), strip.height())
    covered = max((max(box.width(), box.height()) for box in boxes(inside.merged(), dbu)), default=0.0)
    return covered > 0.5 * length


# TRANSISTOR ROWS
def device_rows(devices, array_bottom, dbu):
    below = [box for box in boxes(devices, dbu) if box.top <= array_bottom]
    rows = spans([(box.bottom, box.top) for box in below])
    if len(rows) != 5:
        found = ", ".join(f"{low:.2f}..{high:.2f}" for low, high in rows)
        raise CheckError(f"{len(rows)} bands of devices below the array ({found} um), where the floorplan has 5: "
                         "rail, nmos row, pmos row, pair row, gate-bias row")
    result = []
    for low, high in rows:
        inside = [box for box in below if box.bottom >= low and box.top <= high]
        xs = spans([(box.left, box.right) for box in inside], join=1.0)
        result.append((low, high, min(box.left for box in inside), max(box.right for box in inside),
                       sum(right - left for left, right in xs)))
    return result


def share_line(name, area, total):
    print(f"  {name:<34} {area:9.0f} um2  {100 * area / total:5.1f}%")


def check(layout, cell):
    dbu = layout.dbu
    layout.flatten(cell.cell_index(), -1, True)
    bbox = cell.dbbox()
    width, height = bbox.width(), bbox.height()
    total = width * height
    if total <= 0:
        raise CheckError(f"cell {cell.name} is empty")
    print(f"cell {cell.name}: {width:.3f} x {height:.3f} um = {total:.0f} um2, limit {AREA_LIMIT:.0f} um2")

    # ARRAY
    units = boxes(region(layout, cell, MIM).merged(), dbu)
    xs, ys, unit_w, unit_h = array_geometry(units)
    left, right = xs[0], xs[-1] + unit_w
    bottom, top = ys[0], ys[-1] + unit_h
    array_w, array_h = right - left, top - bottom
    print(f"array: {len(xs)} x {len(ys)} units of {unit_w:.3f} x {unit_h:.3f} um, "
          f"{array_w:.3f} x {array_h:.3f} um from ({left:.3f}, {bottom:.3f})")
    core = [box for box in units if round(box.left, 3) not in (xs[0], xs[-1])
            and round(box.bottom, 3) not in (ys[0], ys[-1])]
    if len(core) != 8:
        raise CheckError(f"{len(core)} core units inside the dummy ring, not 8")
    fences = region(layout, cell, TOP_METAL1).merged()
    columns = gap_strips(xs, unit_w, bottom, top, False)
    rows = gap_strips(ys, unit_h, left, right, True)
    fenced_columns = [strip for strip in columns if fenced(strip, fences, dbu)]
    fenced_rows = [strip for strip in rows if fenced(strip, fences, dbu)]
    print("column gaps: " + ", ".join(f"{strip.width():.3f}{' fenced' if strip in fenced_columns else ''}"
                                     for strip in columns) + " um")
    print("row gaps: " + ", ".join(f"{strip.height():.3f}{' fenced' if strip in fenced_rows else ''}"
                                  for strip in rows) + " um")
    if not fenced_columns or not fenced_rows:
        raise CheckError("no TopMetal1 fence found in the gaps between core units")

    unit_area = unit_w * unit_h
    core_area = len(core) * unit_area
    dummy_area = (len(units) - len(core)) * unit_area
    fence_region = pya.Region()
    for strip in fenced_columns + fenced_rows:
        fence_region.insert(strip.to_itype(dbu))
    fence_area = fence_region.merged().area() * dbu * dbu
    gap_area = array_w * array_h - core_area - dummy_area - fence_area
    side_area = (width - array_w) * array_h
    top_area = (bbox.top - top) * width

    # TRANSISTOR ROWS
    devices = pya.Region()
    for spec in DEVICE_LAYERS:
        devices += region(layout, cell, spec)
    devices.merge()
    bands = device_rows(devices, bottom, dbu)
    edges = [bbox.bottom, bands[1][1]]
    for low, high, *_rest in bands[2:]:
        edges += [low, high]
    edges.append(bottom)
    heights = [high - low for low, high in zip(edges, edges[1:])]
    print("rows below the array (device extent, used length):")
    for index, (low, high, x0, x1, used) in enumerate(bands):
        print(f"  {low:7.3f} .. {high:7.3f} um, x {x0:7.3f} .. {x1:7.3f} um, {used:7.2f} um used")

    # pair block: the outer p-tap ring, the Activ ring with a hole and the largest box
    rings = [polygon.bbox().to_dtype(dbu) for polygon in region(layout, cell, ACTIV).merged().each()
             if polygon.holes()]
    if not rings:
        raise CheckError("no closed tap ring, so no pair block")
    pair_block = max(rings, key=lambda box: box.area())
    wells = [box for box in boxes(region(layout, cell, NWELL).merged(), dbu) if box.bottom >= bands[4][0] - 1.0]
    island_area = sum(box.area() for box in wells)
    print(f"pair block (p-tap ring): {pair_block.width():.3f} x {pair_block.height():.3f} um "
          f"at ({pair_block.left:.3f}, {pair_block.bottom:.3f})")
    print(f"gate-bias islands: {len(wells)} wells, " + ", ".join(f"{box.width():.2f} x {box.height():.2f}"
                                                                  for box in wells) + " um")

    # SHARES
    print("shares of the bounding box:")
    parts = [("core units, 8 MIM", core_area), ("dummy units, 16 MIM", dummy_area),
             (f"fenced gaps, {len(fenced_columns) + len(fenced_rows)} strips", fence_area),
             ("plain gaps beside the dummies", gap_area), ("array band beside the array", side_area),
             ("above the array", top_area)]
    parts += [(name, band * width) for name, band in zip(ROWS, heights)]
    for name, area in parts:
        share_line(name, area, total)
    counted = sum(area for _, area in parts)
    if abs(counted - total) > 1.0:
        raise CheckError(f"the parts add to {counted:.1f} um2, not the bounding box's {total:.1f} um2")
    print("within those rows:")
    share_line("pair block", pair_block.area(), total)
    share_line("gate-bias islands (wells)", island_area, total)
    share_line("rows, device extent x height", sum((x1 - x0) * (high - low) for low, high, x0, x1, _ in bands[1:]),
               total)
    share_line("rows, used length x height", sum(used * (high - low) for low, high, _, _, used in bands[1:]), total)

    # WHAT SETS THE OUTLINE
    device_left = min(x0 for _, _, x0, _, _ in bands[1:])
    device_right = max(x1 for _, _, _, x1, _ in bands[1:])
    device_limited = device_right - device_left + 2 * (device_left - bbox.left)
    array_limited = array_w + 2 * ARRAY_MARGIN
    print(f"width: rows span {device_right - device_left:.3f} um, {device_limited:.3f} um with their margins; "
          f"array with its margins {array_limited:.3f} um; cell {width:.3f} um")
    print(f"height: below the array {bottom - bbox.bottom:.3f} um, array {array_h:.3f} um, "
          f"above {bbox.top - top:.3f} um")
    print(f"to meet the limit: {total - AREA_LIMIT:.0f} um2, {(total - AREA_LIMIT) / width:.2f} um of height "
          f"at this width or {(total - AREA_LIMIT) / height:.2f} um of width at this height")

    # LEVERS
    # Each is a change of the outline worked out from the measured sizes, not a drawn layout.
    print("levers, area after and saving:")

    def lever(name, new_width, new_height):
        area = new_width * new_height
        print(f"  {name:<52} {new_width:7.2f} x {new_height:7.2f} um = {area:7.0f} um2, "
              f"saves {total - area:6.0f} um2{' (meets)' if area <= AREA_LIMIT else ''}")

    pitch_y = unit_h + ARRAY_GAP
    pitch_x = unit_w + ARRAY_GAP
    narrowed_h = sum(strip.height() - ARRAY_GAP for strip in fenced_rows)
    narrowed_w = sum(strip.width() - ARRAY_GAP for strip in fenced_columns)
    island_band = bottom - bands[4][0]
    lower = max(0.0, island_band - CHANNEL_TO_ARRAY)
    lever("top dummy row left out", width, height - pitch_y)
    lever("top and bottom dummy rows left out", width, height - 2 * pitch_y)
    lever("side dummy columns left out", max(device_limited, array_limited - 2 * pitch_x), height)
    lever("fenced gaps at 2 um", max(device_limited, array_limited - narrowed_w), height - narrowed_h)
    side = (AREA_LIMIT / width - (height - array_h) - sum(strip.height() for strip in rows)) / len(ys)
    print(f"  unit side that meets the limit at this width: {side:.3f} um "
          f"({side * side / (unit_w * unit_h):.3f} of the unit's capacitance)")
    lever("rows narrowed to the array's margins", array_limited, height)
    lever("gate-bias row moved into the free ends of the rows", width, height - lower)
    lever("rows narrowed and gate-bias row moved", array_limited, height - lower)
    lever("the same, with fenced gaps at 2 um", array_limited, height - lower - narrowed_h)
    lever("the same, rows narrowed to the narrower array", array_limited - narrowed_w, height - lower - narrowed_h)


def main(values):
    path, name = arguments(values)
    layout, cell = open_cell(path, name)
    check(layout, cell)


try:
    main(globals())
except CheckError as error:
    print(f"area_shares: {error}")
    sys.stdout.flush()
    sys.exit(1)
