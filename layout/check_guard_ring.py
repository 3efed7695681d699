import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# Every stretch of a ring's centre line longer than this without a licon1,
# or without an mcon, fails.
MAX_CONTACT_GAP_UM = 2.0


class CheckFailed(Exception):
    pass


def report(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.3f}")
    else:
        print(f"{name} = {value}")


# LAYOUT INPUT
def read_layout(path):
    if not os.path.isfile(path):
        raise CheckFailed(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckFailed(f"cannot read {path} as a layout: {error}")
    return layout


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def instance_transforms(top, target):
    if top.cell_index() == target.cell_index():
        return [db.ICplxTrans()]
    transforms = []
    iterator = top.begin_instances_rec()
    iterator.targets = [target.cell_index()]
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == target.cell_index():
            transforms.append(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return transforms


def placed_region(layout, top, cell, layer):
    own = flat_region(layout, cell, layer)
    placed = db.Region()
    for transform in instance_transforms(top, cell):
        placed += own.transformed(transform)
    return placed.merged()


# RING SEARCH
def hole_polygons(region):
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(hole)))


def gates_inside(gates, hole):
    # Shrink the hole by one database unit so that a gate touching the ring's
    # inner edge counts as outside.
    return gates.inside(db.Region(hole).sized(-1)).count()


def find_ring(region, gates):
    best = None
    for polygon, hole in hole_polygons(region):
        inside = gates_inside(gates, hole)
        if inside == 0:
            continue
        key = (inside, -hole.area())
        if best is None or key > best[0]:
            best = (key, polygon, hole)
    if best is None:
        return None, None, 0
    return best[1], best[2], best[0][0]


def ring_width(ring, hole):
    # Largest growth of the hole that stays on the ring's own tap, in
    # database units. A ring of uneven width gives its narrowest side.
    hole_region = db.Region(hole)
    low = 0
    high = max(hole.bbox().width(), hole.bbox().height())
    while low < high:
        middle = (low + high + 1) // 2
        band = hole_region.sized(middle) - hole_region
        if (band - ring).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


# CENTRE LINE
def centre_points(hole, width):
    # Size the hole as a region so that notches narrower than the ring merge
    # away instead of leaving a contour that crosses itself.
    centre = list(db.Region(hole).sized(width // 2).each())
    if len(centre) != 1:
        return None
    points = [(point.x, point.y) for point in centre[0].each_point_hull()]
    area = 0
    for index, (x0, y0) in enumerate(points):
        x1, y1 = points[(index + 1) % len(points)]
        area += x0 * y1 - x1 * y0
    if area < 0:
        points.reverse()
    return points


def side_bands(points, width):
    # One band per side of the centre line, cut at each corner along the
    # bisector, so that every point of the ring belongs to exactly one side.
    # The band reaches the hole on the inside and one ring width outside.
    count = len(points)
    normals = []
    for index in range(count):
        x0, y0 = points[index]
        x1, y1 = points[(index + 1) % count]
        length = math.hypot(x1 - x0, y1 - y0)
        normals.append(((y1 - y0) / length, -(x1 - x0) / length))

    corners = []
    for index in range(count):
        ax, ay = normals[index - 1]
        bx, by = normals[index]
        scale = 1.0 / (1.0 + ax * bx + ay * by)
        corners.append(((ax + bx) * scale, (ay + by) * scale))

    inner = width / 2.0
    outer = width
    bands = []
    for index in range(count):
        following = (index + 1) % count
        start = points[index]
        end = points[following]
        quad = [
            (start[0] - corners[index][0] * inner, start[1] - corners[index][1] * inner),
            (end[0] - corners[following][0] * inner, end[1] - corners[following][1] * inner),
            (end[0] + corners[following][0] * outer, end[1] + corners[following][1] * outer),
            (start[0] + corners[index][0] * outer, start[1] + corners[index][1] * outer),
        ]
        polygon = db.Polygon([db.Point(round(x), round(y)) for x, y in quad])
        bands.append((start, end, polygon))
    return bands


def covered_intervals(bands, contacts):
    intervals = []
    offset = 0.0
    for start, end, band in bands:
        dx = end[0] - start[0]
        dy = end[1] - start[1]
        length = math.hypot(dx, dy)
        pieces = contacts & db.Region(band)
        for piece in pieces.each():
            along = [((point.x - start[0]) * dx + (point.y - start[1]) * dy) / length
                     for point in piece.each_point_hull()]
            low = max(0.0, min(along))
            high = min(length, max(along))
            if high >= low:
                intervals.append((offset + low, offset + high))
        offset += length
    return intervals, offset


def longest_gap(intervals, total):
    if not intervals:
        return total
    intervals = sorted(intervals)
    longest = 0.0
    reach = intervals[0][1]
    for low, high in intervals[1:]:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, intervals[0][0] + total - reach)


# ONE RING
def check_ring(prefix, title, layout, tap, gates, layers):
    failures = []
    if tap.is_empty():
        report(f"{prefix}_ring_closed", 0)
        return [f"no {title} ring: no tap of that kind in the layout"]

    ring, hole, inside = find_ring(tap, gates)
    closed = ring is not None
    report(f"{prefix}_ring_closed", int(closed))
    report(f"{prefix}_gates_inside", inside)
    if not closed:
        return [f"{title} ring is not closed: no loop of its tap has a gate in its hole"]
    total = gates.count()
    if inside < total:
        failures.append(f"{title} ring leaves {total - inside} of {total} gates outside its hole")

    dbu = layout.dbu
    ring_region = db.Region(ring)
    width = ring_width(ring_region, hole)
    if width < 2:
        failures.append(f"{title} ring is too narrow to measure")
        return failures
    points = centre_points(hole, width)
    if points is None:
        failures.append(f"{title} ring has no single centre line, so it cannot be measured")
        return failures
    centre_edges = db.Edges(db.Polygon([db.Point(x, y) for x, y in points]))
    if not centre_edges.outside_part(ring_region).is_empty():
        failures.append(f"{title} ring centre line leaves the tap, so the ring cannot be measured")
        return failures
    bands = side_bands(points, width)

    li = layers["li"]
    met1 = layers["met1"]
    licon = layers["licon"].inside(ring_region).inside(li)
    mcon = layers["mcon"].inside(ring_region).inside(li).inside(met1)
    licon_gaps, length = covered_intervals(bands, licon)
    mcon_gaps, _ = covered_intervals(bands, mcon)
    licon_gap = longest_gap(licon_gaps, length) * dbu
    mcon_gap = longest_gap(mcon_gaps, length) * dbu

    met1_ring, _, met1_inside = find_ring(met1 & ring_region, gates)
    met1_closed = met1_ring is not None and met1_inside >= inside

    report(f"{prefix}_ring_width_um", width * dbu)
    report(f"{prefix}_ring_length_um", length * dbu)
    report(f"{prefix}_licon_count", licon.count())
    report(f"{prefix}_mcon_count", mcon.count())
    report(f"{prefix}_licon_gap_um", licon_gap)
    report(f"{prefix}_mcon_gap_um", mcon_gap)
    report(f"{prefix}_longest_gap_um", max(licon_gap, mcon_gap))
    report(f"{prefix}_met1_closed", int(met1_closed))

    if not met1_closed:
        failures.append(f"{title} met1 is not a closed loop over the ring around its gates")
    limit = MAX_CONTACT_GAP_UM + dbu / 2
    if licon_gap > limit:
        failures.append(f"{title} ring has {licon_gap:.3f} um without a licon1 "
                        f"(at most {MAX_CONTACT_GAP_UM:.3f} um)")
    if mcon_gap > limit:
        failures.append(f"{title} ring has {mcon_gap:.3f} um without an mcon "
                        f"(at most {MAX_CONTACT_GAP_UM:.3f} um)")
    return failures


# MAIN
def check(path, top_name, pmos_name):
    layout = read_layout(path)
    top = layout.cell(top_name)
    if top is None:
        raise CheckFailed(f"no top cell {top_name} in {path}")
    pmos_cell = layout.cell(pmos_name)
    if pmos_cell is None:
        raise CheckFailed(f"no cell {pmos_name} in {path}")
    if not instance_transforms(top, pmos_cell):
        raise CheckFailed(f"cell {pmos_name} is not placed under {top_name}")

    def flat(layer):
        return flat_region(layout, top, layer)

    nwell = flat(NWELL)
    gates = (flat(POLY) & flat(DIFF)).merged()
    # The PMOS cell's nwell can be drawn in its parent, so its gates take the
    # flattened nwell of the whole top cell.
    pmos_poly = placed_region(layout, top, pmos_cell, POLY)
    pmos_diff = placed_region(layout, top, pmos_cell, DIFF)
    pmos_gates = (pmos_poly & pmos_diff & nwell).merged()
    report("gates_total", gates.count())
    report("pmos_gates_total", pmos_gates.count())
    report("max_contact_gap_um", MAX_CONTACT_GAP_UM)
    if gates.is_empty():
        raise CheckFailed(f"{top_name} holds no transistor gate (poly AND diff)")
    if pmos_gates.is_empty():
        raise CheckFailed(f"{pmos_name} holds no PMOS gate (poly AND diff AND nwell)")

    tap = flat(TAP)
    layers = {"licon": flat(LICON), "li": flat(LI), "mcon": flat(MCON), "met1": flat(MET1)}
    ptap = (tap & flat(PSDM)) - nwell
    ntap = tap & flat(NSDM) & nwell
    failures = check_ring("ptap", "p-tap", layout, ptap, gates, layers)
    failures += check_ring("nwell", "n-well", layout, ntap, pmos_gates, layers)
    return failures


def main():
    parser = argparse.ArgumentParser(description="Check the guard rings of a latch_osc GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="latch_osc", help="top cell (default latch_osc)")
    parser.add_argument("--pmos-cell", default="bias_trim",
                        help="cell whose PMOS gates the n-well ring must enclose (default bias_trim)")
    arguments = parser.parse_args()

    try:
        failures = check(arguments.gds, arguments.top, arguments.pmos_cell)
    except CheckFailed as error:
        failures = [str(error)]
    except Exception as error:
        failures = [f"the check could not run: {type(error).__name__}: {error}"]

    if failures:
        for failure in failures:
            print(f"guard ring check: FAIL: {failure}")
        return 1
    print("guard ring check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
