# ------------------------------------------------------------------------
# guard_ring_cases.py               drawn layouts for the guard-ring check
# ------------------------------------------------------------------------

import os
import random
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "label": (68, 5),
    "pin":   (68, 16),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

# drawn sizes in nm
GRID        = 5
SD_WIDTH    = 290
GATE_LENGTH = 500
WIDTH       = 1000
POLY_END    = 130
IMPLANT     = 125
NWELL       = 180
MARGIN      = 400
RING        = 290
CONTACT     = 170
SPACING     = 3000


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(path)


# ---------------------------------------------------------------- device

def device(drawing, kind, x, own_well=False):
    """one finger at x; returns its diffusion box and gate centre in um"""
    diff = (x, 0, x + 2 * SD_WIDTH + GATE_LENGTH, WIDTH)
    drawing.box("diff", *diff)
    drawing.box("nsdm" if kind == "nfet" else "psdm", *grow(diff, IMPLANT))
    drawing.box("poly", x + SD_WIDTH, -POLY_END, x + SD_WIDTH + GATE_LENGTH, WIDTH + POLY_END)
    if own_well:
        drawing.box("nwell", *grow(diff, NWELL))
    centre = ((x + SD_WIDTH + GATE_LENGTH / 2) / 1000, WIDTH / 2 / 1000)
    return diff, centre


def grow(box, size):
    x1, y1, x2, y2 = box
    return (x1 - size, y1 - size, x2 + size, y2 + size)


# ---------------------------------------------------------------- ring

def ring(drawing, kind, inner, net, gap=False, well=True):
    """closed tap ring of kind p or n around the inner box, labelled net"""
    x1, y1, x2, y2 = inner
    sides = {
        "bottom": (x1 - RING, y1 - RING, x2 + RING, y1),
        "top":    (x1 - RING, y2, x2 + RING, y2 + RING),
        "left":   (x1 - RING, y1, x1, y2),
        "right":  (x2, y1, x2 + RING, y2),
    }
    implant = "psdm" if kind == "p" else "nsdm"
    for name, side in sides.items():
        sx1, sy1, sx2, sy2 = side

        # the gap cuts the tap only, a quarter up the right side, clear of its contact
        if gap and name == "right":
            cut = y1 + (y2 - y1) // 4 // GRID * GRID
            drawing.box("tap", sx1, sy1, sx2, cut)
            drawing.box("tap", sx1, cut + GRID, sx2, sy2)
        else:
            drawing.box("tap", *side)

        drawing.box(implant, *grow(side, IMPLANT))
        cx = (sx1 + sx2) // 2 // GRID * GRID
        cy = (sy1 + sy2) // 2 // GRID * GRID
        contact = (cx - CONTACT // 2, cy - CONTACT // 2, cx + CONTACT // 2, cy + CONTACT // 2)
        drawing.box("licon", *contact)
        drawing.box("mcon", *contact)
        drawing.box("li", *side)
        drawing.box("met1", *side)

    bottom = sides["bottom"]
    if net:
        drawing.label(net, (bottom[0] + bottom[2]) // 2, (bottom[1] + bottom[3]) // 2)
        drawing.box("pin", *bottom)
    if kind == "n" and well:
        drawing.box("nwell", *grow((x1 - RING, y1 - RING, x2 + RING, y2 + RING), NWELL))


# ---------------------------------------------------------------- cases

def single(drawing, kind, ring_kind, net, gap=False, short=False, separate_well=False):
    own_well = kind == "pfet" and (ring_kind == "p" or separate_well)
    diff, centre = device(drawing, kind, 0, own_well)
    inner = list(grow(diff, MARGIN))
    if short:
        inner[0] = diff[0] + GRID
    ring(drawing, ring_kind, inner, net, gap, well=not separate_well)
    if separate_well:
        # the ring's own n-well is a band, apart from the device's well
        x1, y1, x2, y2 = grow(inner, RING + NWELL)
        h1, k1, h2, k2 = grow(inner, -NWELL)
        for band in [(x1, y1, x2, k1), (x1, k2, x2, y2), (x1, y1, h1, y2), (h2, y1, x2, y2)]:
            drawing.box("nwell", *band)
    return [centre]


def pair(drawing, enclosed):
    centres = []
    for index in range(2):
        diff, centre = device(drawing, "nfet", index * SPACING)
        if index == enclosed:
            ring(drawing, "p", grow(diff, MARGIN), "VSS")
        else:
            centres.append(centre)
    return centres


def hierarchy(drawing, moved):
    """device in a placed subcell; the ring follows the placement unless moved"""
    dx, dy = 4000, 2000
    top = drawing.cell
    drawing.cell = drawing.layout.create_cell("finger")
    diff, centre = device(drawing, "nfet", 0)
    top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans(db.Vector(dx, dy))))
    drawing.cell = top
    if not moved:
        diff = (diff[0] + dx, diff[1] + dy, diff[2] + dx, diff[3] + dy)
    ring(drawing, "p", grow(diff, MARGIN), "VSS")
    return [(centre[0] + dx / 1000, centre[1] + dy / 1000)]


def ladder(drawing):
    # three poly stripes in series
    for index in range(3):
        x = index * 1000
        drawing.box("poly", x, 0, x + 350, 4000)
        for y in (90, 3740):
            drawing.box("licon", x + 90, y, x + 260, y + 170)
            drawing.box("li", x + 10, y - 80, x + 340, y + 250)
    drawing.box("li", 10, 3660, 1340, 3990)
    drawing.box("li", 1010, 10, 2340, 340)
    drawing.box("met1", 2000, 3600, 2400, 4000)
    drawing.box("mcon", 2090, 3740, 2260, 3910)
    drawing.label("LADDER", 2200, 3800)
    return []


def no_kit_layers(drawing):
    drawing.cell.shapes(drawing.layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    return []


DRAWN = {
    "clean_nfet":        lambda d: single(d, "nfet", "p", "VSS"),
    "clean_pfet":        lambda d: single(d, "pfet", "n", "VDD"),
    "ground_nfet":       lambda d: single(d, "nfet", "p", "GND"),
    "gap_nfet":          lambda d: single(d, "nfet", "p", "VSS", gap=True),
    "gap_pfet":          lambda d: single(d, "pfet", "n", "VDD", gap=True),
    "short_nfet":        lambda d: single(d, "nfet", "p", "VSS", short=True),
    "short_pfet":        lambda d: single(d, "pfet", "n", "VDD", short=True),
    "swapped_nfet":      lambda d: single(d, "nfet", "n", "VDD"),
    "swapped_pfet":      lambda d: single(d, "pfet", "p", "VSS"),
    "wrong_net":         lambda d: single(d, "nfet", "p", "VDD"),
    "no_net":            lambda d: single(d, "nfet", "p", None),
    "other_well":        lambda d: single(d, "pfet", "n", "VDD", separate_well=True),
    "left_enclosed":     lambda d: pair(d, 0),
    "right_enclosed":    lambda d: pair(d, 1),
    "hierarchy":         lambda d: hierarchy(d, False),
    "hierarchy_moved":   lambda d: hierarchy(d, True),
    "ladder":            ladder,
    "no_kit_layers":     no_kit_layers,
}


def build(folder):
    """draws every case; returns name -> (path, gate centres in um of its faulty devices)"""
    os.makedirs(folder, exist_ok=True)
    cases = {}
    for name, draw in DRAWN.items():
        drawing = Drawing(name)
        centres = draw(drawing)
        path = os.path.join(folder, name + ".gds")
        drawing.write(path)
        cases[name] = (path, centres)

    # files that can't be read
    with open(cases["clean_nfet"][0], "rb") as stream:
        clean = stream.read()
    damaged = {
        "empty":            b"",
        "random_bytes":     random.Random(7).randbytes(4096),
        "truncated":        clean[:len(clean) // 2],
        "truncated_record": clean[:record_boundary(clean, len(clean) // 2)],
    }
    for name, data in damaged.items():
        path = os.path.join(folder, name + ".gds")
        with open(path, "wb") as stream:
            stream.write(data)
        cases[name] = (path, [])

    drawing = Drawing("first")
    single(drawing, "nfet", "p", "VSS")
    drawing.layout.create_cell("second")
    path = os.path.join(folder, "two_top_cells.gds")
    drawing.write(path)
    cases["two_top_cells"] = (path, [])

    path = os.path.join(folder, "no_top_cell.gds")
    db.Layout().write(path)
    cases["no_top_cell"] = (path, [])
    path = os.path.join(folder, "missing.gds")
    if os.path.exists(path):
        os.remove(path)
    cases["missing"] = (path, [])
    return cases


def record_boundary(data, limit):
    """last GDS record boundary at or before limit"""
    offset = 0
    while True:
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length == 0 or offset + length > limit:
            return offset
        offset += length


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "test", "guard_rings")
    for name, (path, centres) in build(folder).items():
        print(name, path)
