import klayout.db as db

from gonsa.layout.layers import LI, LICON, MCON, MET1, MET2, MET3, MET4, TAP, VIA, VIA2, VIA3

LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
VIA1_PAD = 0.32
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))
        self.box(PINS[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via1(self, x, y):
        self.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        half = VIA1_PAD / 2
        self.box(MET1, x - half, y - half, x + half, y + half)
        self.box(MET2, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def contact_row(self, cut, size, pitch, start, stop, fixed, horizontal):
        count = int((stop - start - size) // pitch) + 1
        offset = snap(start + (stop - start - size - (count - 1) * pitch) / 2)
        for step in range(count):
            low = offset + step * pitch
            if horizontal:
                self.box(cut, low, fixed - size / 2, low + size, fixed + size / 2)
            else:
                self.box(cut, fixed - size / 2, low, fixed + size / 2, low + size)

    def ring(self, implant, outer, width, implant_margin, contact_pitch=0.5):
        left, bottom, right, top = outer
        sides = [
            (left, bottom, right, bottom + width),
            (left, top - width, right, top),
            (left, bottom, left + width, top),
            (right - width, bottom, right, top),
        ]
        for side in sides:
            self.box(TAP, *side)
            self.box(LI, *side)
            self.box(MET1, *side)
        self.box(implant, left - implant_margin, bottom - implant_margin,
                 right + implant_margin, bottom + width + implant_margin)
        self.box(implant, left - implant_margin, top - width - implant_margin,
                 right + implant_margin, top + implant_margin)
        self.box(implant, left - implant_margin, bottom - implant_margin,
                 left + width + implant_margin, top + implant_margin)
        self.box(implant, right - width - implant_margin, bottom - implant_margin,
                 right + implant_margin, top + implant_margin)

        # contacts along the straight parts only, clear of the corners
        middle = width / 2
        inner = (left + width + 0.2, bottom + width + 0.2, right - width - 0.2, top - width - 0.2)
        for fixed in (bottom + middle, top - middle):
            self.contact_row(LICON, 0.17, contact_pitch, inner[0], inner[2], fixed, True)
            self.contact_row(MCON, 0.17, contact_pitch, inner[0], inner[2], fixed, True)
        for fixed in (left + middle, right - middle):
            self.contact_row(LICON, 0.17, contact_pitch, inner[1], inner[3], fixed, False)
            self.contact_row(MCON, 0.17, contact_pitch, inner[1], inner[3], fixed, False)
