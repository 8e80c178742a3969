# ----------------------------------------------------------------------------
# guard_layouts.py
# Small guarded transistor layouts for the guard-ring check
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from odela.layout.guard_check import LAYERS, TEXTS

NWELL, DIFF, TAP, POLY, LICON = (LAYERS[name] for name in ("nwell", "diff", "tap", "poly", "licon"))
LI, NSDM, PSDM                = (LAYERS[name] for name in ("li", "nsdm", "psdm"))
LI_TEXT                       = TEXTS["li"][0]

# Every length in nm (database unit 1 nm)
RING_WIDTH  = 410
CONTACT     = 170
RING_CLEAR  = 1000      # device diffusion to the inner edge of its ring
IMPLANT     = 125       # implant and well beyond the tap


@dataclass
class RingDrawing:
    tap:          str = "p"          # "p" or "n"
    net:          str = "VSS"        # label on the ring's li1, "" for none
    pitch:        int = 340          # contact pitch along every side
    side_pitch:   dict = field(default_factory=dict)    # "left", "right", "top", "bottom"
    gap:          int = None         # slot through tap, li1 and contacts in the right side
    li_gap:       int = None         # slot through li1 alone in the right side
    contacts:     bool = True
    margin:       int = 0            # extra clearance, for a second ring around the first


@dataclass
class Group:
    gate_net:  str = "INP"
    polarity:  str = "n"
    x:         int = 0
    rings:     list = field(default_factory=lambda: [RingDrawing()])


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def draw_group(cell, layout, group):
    """One two-finger transistor whose gates are labelled with the group's net."""
    x = group.x
    box(cell, layout, DIFF, x, 0, x + 2000, 1000)
    box(cell, layout, NSDM if group.polarity == "n" else PSDM, x - 125, -125, x + 2125, 1125)
    if group.polarity == "p":
        box(cell, layout, NWELL, x - 300, -300, x + 2300, 1300)
    for left in (x + 500, x + 1150):
        box(cell, layout, POLY, left, -130, left + 350, 1500)
    box(cell, layout, POLY, x + 500, 1300, x + 1500, 1650)
    box(cell, layout, LICON, x + 915, 1390, x + 1085, 1560)
    box(cell, layout, LI, x + 850, 1330, x + 1150, 1620)
    cell.shapes(layout.layer(*LI_TEXT)).insert(db.Text(group.gate_net, db.Trans(x + 1000, 1475)))


def frame(x0, y0, x1, y1, width):
    """Four strips of a ring whose hole is (x0, y0, x1, y1)."""
    return {"bottom": (x0 - width, y0 - width, x1 + width, y0),
            "top":    (x0 - width, y1, x1 + width, y1 + width),
            "left":   (x0 - width, y0, x0, y1),
            "right":  (x1, y0, x1 + width, y1)}


def cut(rect, slot):
    """The parts of rect outside a horizontal slot (y0, y1)."""
    x0, y0, x1, y1 = rect
    if slot is None or slot[1] <= y0 or slot[0] >= y1:
        return [rect]
    return [part for part in ((x0, y0, x1, slot[0]), (x0, slot[1], x1, y1)) if part[3] > part[1]]


def draw_ring(cell, layout, group, ring, inner):
    hole = (group.x - RING_CLEAR - inner, -RING_CLEAR - inner,
            group.x + 2000 + RING_CLEAR + inner, 1650 + RING_CLEAR + inner)
    strips = frame(*hole, RING_WIDTH)
    middle = (hole[1] + hole[3]) // 2

    def slot(width):
        return None if width is None else (middle - width // 2, middle - width // 2 + width)

    for name, rect in strips.items():
        tap_slot = slot(ring.gap) if name == "right" else None
        li_slot = slot(ring.li_gap if ring.gap is None else ring.gap) if name == "right" else None
        for part in cut(rect, tap_slot):
            box(cell, layout, TAP, *part)
        # The side strips of li1 run into the corners to meet the others.
        if name in ("top", "bottom"):
            li = (rect[0] + 40, rect[1] + 40, rect[2] - 40, rect[3] - 40)
        else:
            li = (rect[0] + 40, rect[1] - RING_WIDTH + 40, rect[2] - 40, rect[3] + RING_WIDTH - 40)
        for part in cut(li, li_slot):
            box(cell, layout, LI, *part)

    outer = (hole[0] - RING_WIDTH - IMPLANT, hole[1] - RING_WIDTH - IMPLANT,
             hole[2] + RING_WIDTH + IMPLANT, hole[3] + RING_WIDTH + IMPLANT)
    for name, rect in frame(hole[0] + IMPLANT, hole[1] + IMPLANT, hole[2] - IMPLANT, hole[3] - IMPLANT,
                            RING_WIDTH + 2 * IMPLANT).items():
        box(cell, layout, PSDM if ring.tap == "p" else NSDM, *rect)
        if ring.tap == "n":
            box(cell, layout, NWELL, *rect)

    if ring.contacts:
        draw_contacts(cell, layout, ring, hole, slot(ring.gap))
    if ring.net:
        x = (hole[0] + hole[2]) // 2
        cell.shapes(layout.layer(*LI_TEXT)).insert(db.Text(ring.net, db.Trans(x, hole[1] - RING_WIDTH // 2)))
    return outer


def draw_contacts(cell, layout, ring, hole, slot):
    """Contacts on the centre line of each side, from corner centre to corner centre."""
    half = RING_WIDTH // 2
    left, bottom, right, top = hole[0] - half, hole[1] - half, hole[2] + half, hole[3] + half
    lines = {"bottom": ((left, bottom), (right, bottom)),
             "top":    ((left, top), (right, top)),
             "left":   ((left, bottom), (left, top)),
             "right":  ((right, bottom), (right, top))}
    centres = set()
    for name, ((x0, y0), (x1, y1)) in lines.items():
        pitch = ring.side_pitch.get(name, ring.pitch)
        length = abs(x1 - x0) + abs(y1 - y0)
        steps = list(range(0, length, pitch)) + [length]
        for step in steps:
            x = x0 + step if y0 == y1 else x0
            y = y0 + step if x0 == x1 else y0
            centres.add((x, y))
    for x, y in centres:
        if slot and slot[1] > slot[0] and x > hole[2] and y + CONTACT // 2 > slot[0] and y - CONTACT // 2 < slot[1]:
            continue
        box(cell, layout, LICON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)


def write(path, groups, cell_name="guarded"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for group in groups:
        draw_group(cell, layout, group)
        for ring in group.rings:
            draw_ring(cell, layout, group, ring, ring.margin)
    layout.write(str(path))
    return path
