import os
import sys

import klayout.db as db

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

CONTACT = 0.17
IMPLANT_MARGIN = 0.125
MET1_WIDTH = 0.4

# The p-tap ring has its outer edge on (0, 0) to (40, 30) and the n-well
# ring on (1, 1) to (9, 7) of bias_trim, both 0.5 um wide. Contacts are
# placed by their centres' distance along the centre line, counted
# anticlockwise from its lower-left corner.
PTAP_BOX = (0.0, 0.0, 40.0, 30.0)
NTAP_BOX = (1.0, 1.0, 9.0, 7.0)
RING_WIDTH = 0.5


def um(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def even(offset, pitch, count):
    return [offset + pitch * index for index in range(count)]


PTAP_CONTACTS = even(0.75, 1.5, 92)
NTAP_CONTACTS = even(0.65, 1.3, 20)


# Regular contacts with the ones between two positions replaced by others.
def replaced(positions, low, high, added):
    return sorted([position for position in positions if not low < position < high] + added)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = self.layout.create_cell(name)
        return self.cells[name]

    def draw(self, cell, layer, shape):
        self.cell(cell).shapes(self.layout.layer(*layer)).insert(shape)

    def place(self, parent, child, transform):
        self.cell(parent).insert(db.CellInstArray(self.cell(child).cell_index(), transform))

    def write(self, path):
        self.layout.write(path)


# DEVICES
def transistor(case, cell, x, y, width, fingers, implant):
    case.draw(cell, DIFF, box(x, y, x + 0.8 * fingers + 0.4, y + width))
    case.draw(cell, implant, box(x - 0.125, y - 0.125, x + 0.8 * fingers + 0.525, y + width + 0.125))
    for finger in range(fingers):
        left = x + 0.4 + 0.8 * finger
        case.draw(cell, POLY, box(left, y - 0.2, left + 0.15, y + width + 0.2))


# RINGS
# A point on the centre line, moved towards the hole by inset.
def centre_point(ring_box, width, distance, inset=0.0):
    x0, y0, x1, y1 = ring_box
    left, bottom = x0 + width / 2, y0 + width / 2
    right, top = x1 - width / 2, y1 - width / 2
    sides = [
        (right - left, lambda t: (left + t, bottom + inset)),
        (top - bottom, lambda t: (right - inset, bottom + t)),
        (right - left, lambda t: (right - t, top - inset)),
        (top - bottom, lambda t: (left + inset, top - t)),
    ]
    distance %= 2 * (right - left + top - bottom)
    for length, point in sides:
        if distance <= length:
            return point(distance)
        distance -= length


def frame(ring_box, inset, width):
    x0, y0, x1, y1 = ring_box
    outer = db.Region(box(x0 + inset, y0 + inset, x1 - inset, y1 - inset))
    inner = db.Region(box(x0 + inset + width, y0 + inset + width, x1 - inset - width, y1 - inset - width))
    return outer - inner


def cut(ring_box, width, low, high):
    # A cut across one straight side, between two distances along the line.
    (xa, ya), (xb, yb) = centre_point(ring_box, width, low), centre_point(ring_box, width, high)
    if ya == yb:
        return db.Region(box(min(xa, xb), ya - width, max(xa, xb), ya + width))
    return db.Region(box(xa - width, min(ya, yb), xa + width, max(ya, yb)))


def ring(case, cell, ring_box, implant, licons, mcons, tap_cut=None, met1_cut=None, li_cut=None,
         shifts=(0.0, 0.0)):
    width = RING_WIDTH
    tap = frame(ring_box, 0, width)
    if tap_cut:
        tap -= cut(ring_box, width, *tap_cut)
    li = frame(ring_box, 0, width)
    if li_cut:
        li -= cut(ring_box, width, *li_cut)
    met1 = frame(ring_box, (width - MET1_WIDTH) / 2, MET1_WIDTH)
    if met1_cut:
        met1 -= cut(ring_box, width, *met1_cut)

    layers = case.layout
    target = case.cell(cell)
    target.shapes(layers.layer(*TAP)).insert(tap)
    target.shapes(layers.layer(*implant)).insert(frame(ring_box, -IMPLANT_MARGIN, width + 2 * IMPLANT_MARGIN))
    target.shapes(layers.layer(*LI)).insert(li)
    target.shapes(layers.layer(*MET1)).insert(met1)
    for layer, positions, shift in ((LICON, licons, shifts[0]), (MCON, mcons, shifts[1])):
        for distance in positions:
            x, y = centre_point(ring_box, width, distance, shift)
            half = CONTACT / 2
            case.draw(cell, layer, box(x - half, y - half, x + half, y + half))


# BLOCK
def block(ptap=True, ntap=True, ptap_licons=PTAP_CONTACTS, ptap_mcons=PTAP_CONTACTS,
          ntap_licons=NTAP_CONTACTS, ptap_tap_cut=None, ptap_met1_cut=None,
          ntap_tap_cut=None, ntap_met1_cut=None, div2_at=(5.0, 20.0), pmos=True,
          place_bias_trim=True, ptap_shifts=(0.0, 0.0), ptap_li_cut=None):
    case = Case()
    transistor(case, "osc_core", 0, 0, 1.0, 2, NSDM)
    transistor(case, "div2", 0, 0, 1.0, 1, NSDM)
    case.place("latch_osc", "osc_core", db.Trans(um(5), um(5)))
    case.place("latch_osc", "div2", db.Trans(um(div2_at[0]), um(div2_at[1])))

    case.draw("bias_trim", NWELL, box(0, 0, 10, 8))
    if pmos:
        transistor(case, "bias_trim", 3, 3, 2.0, 2, PSDM)
    else:
        case.draw("bias_trim", DIFF, box(3, 3, 7, 5))
    if ntap:
        ring(case, "bias_trim", NTAP_BOX, NSDM, ntap_licons, NTAP_CONTACTS,
             tap_cut=ntap_tap_cut, met1_cut=ntap_met1_cut)
    if place_bias_trim:
        case.place("latch_osc", "bias_trim", db.Trans(db.Trans.R90, um(30), um(10)))

    if ptap:
        ring(case, "latch_osc", PTAP_BOX, PSDM, ptap_licons, ptap_mcons,
             tap_cut=ptap_tap_cut, met1_cut=ptap_met1_cut, li_cut=ptap_li_cut, shifts=ptap_shifts)
    return case


def small_loop(case, x, y):
    # A p-tap loop of its own around one more gate.
    ring(case, "latch_osc", (x, y, x + 4, y + 4), PSDM, even(0.5, 1.0, 14), even(0.5, 1.0, 14))
    transistor(case, "latch_osc", x + 1.5, y + 1.5, 1.0, 1, NSDM)


# CASES
def cases():
    made = {}
    made["good"] = block()
    made["no_ptap_ring"] = block(ptap=False)
    made["no_nwell_ring"] = block(ntap=False)
    made["ptap_tap_gap"] = block(ptap_tap_cut=(8.85, 9.15))
    made["ptap_met1_gap"] = block(ptap_met1_cut=(8.85, 9.15))
    made["ptap_li_gap"] = block(ptap_li_cut=(10.0, 15.0))
    made["nwell_tap_gap"] = block(ntap_tap_cut=(2.8, 3.1))
    made["nwell_met1_gap"] = block(ntap_met1_cut=(2.8, 3.1))

    # Licon1 0.15 um away from the hole and mcon 0.11 um towards it, both
    # clear of the centre line and the mcon still under met1.
    made["contacts_off_centre"] = block(ptap_shifts=(-0.15, 0.11))

    # Edge to edge, the gap is the distance between centres less 0.17 um.
    made["licon_gap_over"] = block(ptap_licons=replaced(PTAP_CONTACTS, 8.3, 10.5, [10.43]))
    made["licon_gap_under"] = block(ptap_licons=replaced(PTAP_CONTACTS, 8.3, 10.5, [10.41]))
    made["mcon_gap_over"] = block(ptap_mcons=replaced(PTAP_CONTACTS, 8.3, 10.5, [10.43]))
    made["mcon_gap_under"] = block(ptap_mcons=replaced(PTAP_CONTACTS, 8.3, 10.5, [10.41]))
    made["nwell_licon_gap_over"] = block(ntap_licons=replaced(NTAP_CONTACTS, 1.0, 4.0, [2.83]))

    # Across a corner, 1.0 um before it and 1.2 um after it: 2.03 um.
    corner = replaced(PTAP_CONTACTS, 137.1, 138.0, [137.0])
    made["corner_gap_left"] = block(ptap_licons=replaced(corner, -1.0, 1.5, [1.2]))
    made["corner_gap_right"] = block(ptap_licons=replaced(PTAP_CONTACTS, 38.0, 40.0, [38.5, 40.7]))

    # Two long stretches of 1.95 and 1.70 um, on the bottom and top sides.
    bottom_long = replaced(PTAP_CONTACTS, 8.3, 10.5, [10.37])
    made["gaps_long_first"] = block(ptap_licons=replaced(bottom_long, 81.0, 83.0, [82.12]))
    bottom_short = replaced(PTAP_CONTACTS, 8.3, 10.5, [10.12])
    made["gaps_long_second"] = block(ptap_licons=replaced(bottom_short, 81.0, 83.0, [82.37]))

    made["gate_outside"] = block(div2_at=(45.0, 5.0))
    edge = block()
    transistor(edge, "latch_osc", 0.1, 10.0, 1.0, 1, NSDM)
    made["gate_on_edge"] = edge
    outside = block()
    transistor(outside, "bias_trim", 0.2, 7.2, 0.42, 1, PSDM)
    made["pmos_outside"] = outside

    inner = block()
    small_loop(inner, 10.0, 8.0)
    made["inner_loop"] = inner
    before = block()
    small_loop(before, -10.0, 5.0)
    made["extra_loop_before"] = before
    after = block()
    small_loop(after, 46.0, 5.0)
    made["extra_loop_after"] = after

    spur = block()
    spur.draw("latch_osc", TAP, box(10.0, 0.4, 11.0, 8.0))
    spur.draw("latch_osc", PSDM, box(9.875, 0.4, 11.125, 8.125))
    made["tap_spur"] = spur

    bare = Case()
    ring(bare, "latch_osc", PTAP_BOX, PSDM, PTAP_CONTACTS, PTAP_CONTACTS)
    bare.draw("bias_trim", NWELL, box(0, 0, 10, 8))
    bare.place("latch_osc", "bias_trim", db.Trans(um(30), um(10)))
    made["no_gates"] = bare
    made["no_pmos"] = block(pmos=False)
    made["bias_trim_unplaced"] = block(place_bias_trim=False)
    return made


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, case in cases().items():
        case.write(os.path.join(folder, f"{name}.gds"))
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"latch_osc guard ring\n" + bytes(range(256)) * 4)


if __name__ == "__main__":
    main()
