# ==========================================================================================
# sg13.py  SG13G2 PCells placed with gate straps, vias and tracks
# ==========================================================================================
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal1.label": (8, 25), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.label": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.label": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.label": (50, 25), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# ---- rules used below (um) ----
CONT = 0.16          # Cnt.a
CONT_POLY_ENC = 0.07 # Cnt.d
CONT_TO_ACTIV = 0.14 # Cnt.e, a gate contact
VIA = 0.19           # V1.a, Vn.a
VIA_ENC = 0.05       # V1.c1, Vn.c1 on two opposite sides; 0.05 on all four is used here
M1_SPACE = 0.18      # M1.b
MN_WIDTH = 0.20      # Mn.a
TGO_POLY_ENC = 0.34  # ThickGateOx beyond GatPoly


class Sheet:
    """The top cell: boxes, labels and kit PCells, all in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def label(self, metal, text, x, y):
        self.top.shapes(self.index[metal + ".label"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def pcell(self, kind, params, x, y):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return cell

    def shapes_of(self, cell, layer, x, y):
        """Boxes of one layer in a placed PCell, moved to its place, sorted by x."""
        found = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            box = iterator.shape().dbox.transformed(iterator.dtrans())
            found.append(box.moved(pya.DVector(x, y)))
            iterator.next()
        unique = {(b.left, b.bottom, b.right, b.top): b for b in found}  # some PCells draw a shape twice
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    def via1(self, x, y):
        """Metal1 to Metal2 at (x, y), with both landing pads."""
        half = VIA / 2
        pad = half + VIA_ENC
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - pad - 0.02, y - pad, x + pad + 0.02, y + pad)  # M1.d area, wider only
        self.box("Metal2", x - pad, y - pad, x + pad, y + pad)

    def via(self, lower, x, y):
        """Via from Metal<lower> to Metal<lower+1>, pads on both."""
        if lower == 1:
            return self.via1(x, y)
        half = VIA / 2
        pad = half + VIA_ENC
        self.box(f"Via{lower}", x - half, y - half, x + half, y + half)
        self.box(f"Metal{lower}", x - pad, y - pad, x + pad, y + pad)
        self.box(f"Metal{lower + 1}", x - pad, y - pad, x + pad, y + pad)

    def wire(self, metal, x1, y1, x2, y2, width=MN_WIDTH):
        """A straight wire of one metal between two points on a line."""
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            return self.box(metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        if abs(x1 - x2) < 1e-9:
            return self.box(metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise ValueError("wires run straight")


class Mos:
    """One placed MOS PCell: its source/drain strips and its gate fingers."""

    def __init__(self, sheet, kind, w, l, ng, x, y):
        self.sheet = sheet
        self.kind = kind
        self.thick = kind.endswith("HV")
        self.cell = sheet.pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
        self.strips = [b for b in sheet.shapes_of(self.cell, "Metal1", x, y)]
        self.fingers = sheet.shapes_of(self.cell, "GatPoly", x, y)
        actives = sheet.shapes_of(self.cell, "Activ", x, y)
        self.active = max(actives, key=lambda b: b.area())
        self.bbox = self.cell.dbbox().moved(pya.DVector(x, y))

    def strip_x(self, i):
        return self.strips[i].center().x

    def gate_strap(self, at="center"):
        """Join the fingers by a poly bar above the active and contact it; return the contact.

        at: "center" of the bar, "first" finger's middle (gates of 0.6 um or longer), or a distance
        right of the last strip, where the contact clears every strip's Metal2 column."""
        sheet = self.sheet
        first, last = self.fingers[0], self.fingers[-1]
        top = self.active.top
        bar_bottom, bar_top = top + 0.10, top + 0.50
        left, right = first.left, last.right
        if at == "center":
            xc = (left + right) / 2
        elif at == "first":
            xc = first.center().x
        else:
            xc = self.strips[-1].center().x + at
            right = max(right, xc + CONT / 2 + CONT_POLY_ENC + 0.03)
        sheet.box("GatPoly", left, bar_bottom, right, bar_top)
        yc = top + 0.33
        sheet.box("Cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
        sheet.box("Metal1", xc - 0.20, yc - 0.13, xc + 0.20, yc + 0.13)
        self.tgo = None
        if self.thick:
            self.tgo = sheet.box("ThickGateOx", min(self.bbox.left, left - TGO_POLY_ENC), self.bbox.bottom,
                                 max(self.bbox.right, right + TGO_POLY_ENC),
                                 max(self.bbox.top, bar_top + TGO_POLY_ENC))
        self.strap_right = right
        return xc, yc
