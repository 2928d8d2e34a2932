# ==========================================================================================
# daub_cmp.py  comparator layout from the kit's PCells
# ==========================================================================================
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Mos, Sheet  # noqa: E402

out = globals().get("out", "build/gds/daub_cmp.gds")
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(root, "cells", "daub_cmp.spice")
PORTS = "vrail vss vfb vth vbn en_r enb_r ok_r rdy_r vref".split()

DUMMY = "D_N:1.65u:2u:1"

# ---- rows, bottom to top: (well, devices left to right) ----
# Wells: n (hv NMOS), p (hv PMOS in one n-well at vrail), w (each PMOS in its own n-well, tied to its
# bulk), c (cmim in slots of 5.2 um). T is a tie between runs of devices; an n row holds one within
# 20 um of every part of its N+ active (LU.b). D_N is a dummy unit of the sensing pair, D_N:w:l:ng one
# of another size. The sensing pair is common-centroid over rows 2 and 3: six M1 units and two M2 units at
# the same centre, the +12 % trim M2C at the end of row 3. The rail-good array is common-centroid over
# the last three cap rows, with its trim unit at the centre.

ROWS = [
    ("n", ["XNB", "XNBE", "XNPB", "XNPBE", "T", "XV2N", "XV2E", "XV2B", "XV2BE", "XNCG1", "XNCG2",
           "XNCGL"]),
    ("p", ["XPDA", "XPL1A", "T", "XPL2", "XPL1B", "T", "XPL1C", "XD1H", "XGHT", "T", "XGHP", "XPDB"]),
    ("n", [DUMMY, "XM1A", "XM1B", "XM2A", "XM1C", DUMMY]),
    ("n", [DUMMY, "XM1D", "XM2B", "XM1E", "XM1F", "XM2C", DUMMY]),
    ("w", ["XCLA", "XTW"]),
    ("n", ["XGBE", "XGBN", "XNTE", "XNT", "XMA", "XMB", "XGH", "XFC", "XNM", "XNMO", "XI4N", "XI4L",
           "XO4L", "XOKN1", "XOKN2"]),
    ("p", ["XGBV", "XFCP", "XGBO", "T", "XPA", "XPAX", "XPBX", "XPB", "XPBO", "XNMB", "T", "XPAO",
           "XO3H", "XI4P", "XOKL", "XOKB", "XOKP1", "XOKP2"]),
    ("n", ["XCLS", "XMS1", "XMQ", "XSKD", "XSKE", "XSK", "XMS2", "XMQR", "XTWS", "XVGL"]),
    ("n", ["XRSN", "XENN", "XTBN", "XTBE", "XQN", "XBN1", "XBN2", "T", "XT2N", "XT2E", "XQ2N", "XTRN",
           "XTRE", "XRN1", "XRI3N", "XRI4N"]),
    ("p", ["XPVH", "XV2D", "XV2H", "XPCG", "XGBC", "XGBD", "XGBH", "XENP", "T", "XTBP", "XQP", "XBP1",
           "XBP2", "XT2P", "XQ2P", "XTRP", "XRP1", "XRI3P", "XRI4P"]),
    ("c", ["XCTB", "XCQ", "XCT2", "XCQ2", "XCTR", "XCR1"]),
    ("n", ["XRT", "XRTE", "XRB", "XRH", "XRA", "XRHE", "XRBL", "XRI1N", "XRI2N"]),
    ("p", ["XRML", "XRMO", "XRI1P", "XRI2P", "XRSI", "XRSP", "XRSQ"]),
    ("w", ["XRS1", "XRS2", "XRS3", "XRS4", "XRS5", "XRS6", "XRS7", "XRS8"]),
    ("c", ["XRC4", "XRC1", "XRC5"]),
    ("c", ["XRC6", "XRCT", "XRC2"]),
    ("c", ["XRC3", "XRC7", "XRC8"]),
]

# ---- tracks: the nets of the channel above each row, bottom to top ----
TRACKS = [
    ["nb1", "vbn", "vss", "vp", "en_r", "nb2", "bst", "v2x", "vp2", "nv2", "vcg", "ncg", "enb_r"],
    ["d1", "vp", "vrail", "vg", "en_r", "vp2", "vgh"],
    ["d1", "vss", "vg", "vthi", "s1"],
    ["d1", "vss", "vg", "vthi", "s1"],
    ["xcl", "vthi", "d1", "xtw", "vg"],
    ["d1", "vss", "vg", "na", "vbn", "nb", "cs", "en_r", "nm", "vcg", "o3", "enb_r", "o4", "bad", "i4",
     "nt1", "ok_r", "gbd", "gb1", "bst", "vgh", "fcs"],
    ["vrail", "vg", "en_r", "na", "gbd", "nb", "vp", "vp2", "o3", "okl", "nm", "bad", "o4", "ok1",
     "ok_r", "vgh", "fcs"],
    ["xcl", "en_r", "vss", "vfb", "vcg", "s0", "q2", "s1", "sk2", "sk1", "vbn", "vth", "vtq", "vthi",
     "xtw", "vg", "enb_r"],
    ["st", "enb_r", "vss", "ena", "tb", "vbn", "tb1", "q", "bst", "t2x", "t2", "q2", "tr1", "tr", "r1",
     "r2", "rdy_r"],
    ["vp", "en_r", "vp2", "vcg", "gbd", "ena", "enb_r", "vrail", "tb", "q", "bs1", "bst", "t2", "q2",
     "tr", "r1", "r2", "rdy_r"],
    ["tb", "q", "t2", "q2", "tr", "r1", "vss"],
    ["rn1", "vbn", "vss", "rcs", "en_r", "rb", "rt", "rm", "vref", "rh1", "enb_r", "rbb", "bad"],
    ["rm", "vrail", "rb", "st", "vp", "sp", "enb_r", "q", "rbb", "bad"],
    ["rs1", "st", "rs2", "rs3", "rs4", "rt", "rs6", "rs7", "vss"],
    ["rt", "vss", "st"],
    ["rt", "vss", "st"],
    ["rt", "st", "vss"],
]

# ---- spines: Metal4 columns joining a net's tracks, placed amid its columns in this order ----
SPINES = [
    "d1", "vg", "vthi", "s1", "na", "nb", "o3", "nm", "o4", "vbn", "vss", "vp", "en_r", "bst", "vp2",
    "vcg", "enb_r", "vrail", "q2", "gbd", "st", "ena", "tb", "q", "t2", "tr", "r1", "r2", "rdy_r", "rb",
    "rt", "rm", "rbb", "bad", "ok_r", "vgh", "fcs", "xcl", "xtw",
]

# ---- quiet spines: the bias line, which a switching neighbour would kick, and the slow d1 ----
QUIET = {"vbn", "d1"}

# ---- pitches (um) ----
COLUMN_PITCH = 0.62      # Metal2 columns: 0.20 wire, 0.29 pads, 0.21 space
TRACK_PITCH = 0.52       # Metal3 tracks
DEVICE_GAP = 0.70        # last column of one device to the next device's active
STRAP_CLEAR = 1.10       # active top to the channel's first track
ROW_GAP = 2.40           # channel's last track to the next row's active
WELL_GAP = 3.60          # private n-wells: the ties' nBuLay regions 3.2 um apart
CAP_GAP = 2.60           # MIM to MIM: TopMetal1 space 1.64
CAP_SLOT = 5.20          # cap rows place every unit in a slot of this width


def read_netlist(path):
    """Devices of the subcircuit: name -> (nodes, model, parameters)."""
    lines, devices = [], {}
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = (plain[:-1], plain[-1], params)
    return devices


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"size {value} is not in um")
    return float(match.group(1))


class Column:
    """One vertical connection from a terminal up to its net's track."""

    def __init__(self, x, y, net, layer="Metal2", tie=False):
        self.x, self.y, self.net, self.layer, self.tie = x, y, net, layer, tie


def place_mos(sheet, nodes, model, params, x, y):
    """A MOS with its strips and gate brought to Metal2."""
    kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "sg13_lv_pmos": "pmos"}[model]
    drain, gate, source, bulk = nodes
    device = Mos(sheet, kind, params["w"], params["l"], int(params.get("ng", "1")), x, y)
    columns = []
    via_y = device.active.top - 0.15 if device.active.height() > 0.45 else device.active.center().y
    for i, strip in enumerate(device.strips):
        sheet.via1(strip.center().x, via_y)
        columns.append(Column(strip.center().x, via_y, source if i % 2 == 0 else drain))
    gate_x, gate_y = device.gate_strap("first" if microns(params["l"]) >= 0.6 else 0.5)
    sheet.via1(gate_x, gate_y)
    columns.append(Column(gate_x, gate_y, gate))
    right = max(device.active.right, gate_x + 0.2, device.strap_right)
    top = gate_y + 0.5
    return device, columns, right, top, bulk


def place_cap(sheet, nodes, params, x, y):
    """A cmim with both plates brought to Metal4 above it (top plate through TopMetal1 and TopVia1)."""
    plus, minus = nodes
    w, l = microns(params["w"]), microns(params["l"])
    sheet.pcell("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    columns = []
    bx, by = x - 0.30, y + l + 0.30
    sheet.via(4, bx, by)
    columns.append(Column(bx, by, minus, "Metal4"))
    cx = x + w / 2
    island = y + l + 0.60 + 0.40
    sheet.box("TopMetal1", cx - 0.82, y + l - 0.60, cx + 0.82, island + 1.64)
    sheet.box("Metal5", cx - 0.82, island, cx + 0.82, island + 1.64)
    sheet.box("TopVia1", cx - 0.21, island + 0.61, cx + 0.21, island + 1.03)
    sheet.via(4, cx, island + 1.64 - 0.30)
    columns.append(Column(cx, island + 1.64 - 0.30, plus, "Metal4"))
    return columns, x + w + CAP_GAP - DEVICE_GAP, island + 1.64


def place_tie(sheet, well, x, y, net=None):
    """A substrate or n-well tie; returns its column and right edge."""
    if well == "n":
        sheet.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y)
        sheet.via1(x + 0.39, y + 0.39)
        return Column(x + 0.39, y + 0.39, net or "vss", tie=True), x + 0.78
    sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y)
    sheet.via1(x + 0.50, y + 0.50)
    return Column(x + 0.50, y + 0.50, net or "vrail", tie=True), x + 1.0


def close_segment(sheet, well, boxes):
    """ThickGateOx over one run of devices between ties; returns its left and right edges."""
    left = min(b.left for b in boxes) - 0.05
    right = max(b.right for b in boxes) + 0.05
    sheet.box("ThickGateOx", left, min(b.bottom for b in boxes) - 0.05, right,
              max(b.top for b in boxes) + 0.05)
    return left, right


def build():
    devices = read_netlist(NETLIST)
    sheet = Sheet("daub_cmp")
    placed = set()
    rows = []
    y = 0.0
    for k, (well, names) in enumerate(ROWS):
        columns, row_top = [], y
        tie_width = 0.78 if well == "n" else 1.0
        x = 2.4
        boxes = []
        for name in names + (["T"] if well in ("n", "p") else []):
            if name == "T":
                left, right = close_segment(sheet, well, boxes)
                if not any(c.tie for c in columns):
                    tie, _ = place_tie(sheet, well, left - 0.45 - tie_width, y)
                    columns.insert(0, tie)
                tie, x = place_tie(sheet, well, right + 0.45, y)
                columns.append(tie)
                x += 1.8
                boxes = []
                continue
            if name.startswith("D_N"):
                size = name.split(":")[1:] or ["5u", "2u", "2"]
                model, nodes = "sg13_hv_nmos", ["vss"] * 4
                params = {"w": size[0], "l": size[1], "ng": size[2]}
            else:
                nodes, model, params = devices[name]
                placed.add(name)
            if model == "cap_cmim":
                inset = max(0.0, (CAP_SLOT - microns(params["w"])) / 2)
                cols, right, top = place_cap(sheet, nodes, params, x + inset, y)
                right += inset
            elif well == "w":
                device, cols, right, top, bulk = place_mos(sheet, nodes, model, params, x, y)
                if device.tgo is not None:  # hv: the tie sits outside ThickGateOx (TGO.a, NW.e1)
                    right = max(right, device.tgo.right + 0.45 - 0.6)
                tie, right = place_tie(sheet, "p", right + 0.6, y, bulk)
                cols.append(tie)
                sheet.box("NWell", device.bbox.left, device.bbox.bottom, right + 0.62, top + 0.3)
                right += WELL_GAP - DEVICE_GAP
            else:
                device, cols, right, top, bulk = place_mos(sheet, nodes, model, params, x, y)
                boxes.append(device.tgo)
                if bulk != ("vss" if well == "n" else "vrail"):
                    raise ValueError(f"{name}: bulk {bulk} does not suit a row of well {well}")
            columns += cols
            row_top = max(row_top, top)
            x = right + DEVICE_GAP
        if well == "p":
            ties = [c for c in columns if c.tie]
            sheet.box("NWell", ties[0].x - 1.2, y - 0.7, ties[-1].x + 1.2, row_top + 0.3)
        base = row_top + 0.6
        rows.append((base, columns, x))
        y = base + TRACK_PITCH * len(TRACKS[k]) + ROW_GAP
    unplaced = set(devices) - placed
    if unplaced:
        raise ValueError(f"devices not placed: {sorted(unplaced)}")
    route(sheet, rows)
    return sheet


def keep(net, other):
    """Least distance between two spines: a quiet net keeps an empty column on each side."""
    return 2 * COLUMN_PITCH if net in QUIET or other in QUIET else COLUMN_PITCH


def route(sheet, rows):
    """Columns up to their tracks, tracks across to their spines, ports labelled."""
    track_y = [{net: base + i * TRACK_PITCH for i, net in enumerate(TRACKS[k])}
               for k, (base, _, _) in enumerate(rows)]
    spine_x, taken = {}, []
    for k, (base, columns, _) in enumerate(rows):
        for column in columns:
            if column.layer == "Metal4":  # cap plates rise on Metal4 to their tracks
                taken.append((column.x, column.y - 0.5, track_y[k][column.net] + 0.5, column.net))
    for net in SPINES:
        ys = [t[net] for t in track_y if net in t]
        low, high = min(ys), max(ys)
        crossed = [k for k, (base, _, _) in enumerate(rows) if low <= base <= high]
        # amid the net's own columns, so its tracks stay short
        xs = [c.x for k in crossed for c in rows[k][1] if c.net == net]
        start = sorted(xs)[len(xs) // 2]
        steps = [start + (i // 2 + 1) * COLUMN_PITCH * (1 if i % 2 else -1) for i in range(400)]
        steps.insert(0, start)
        for x in steps:
            if not any(abs(x - x2) < keep(net, net2) and not (high < low2 or low > high2)
                       for x2, low2, high2, net2 in taken):
                break
        taken.append((x, low, high, net))
        spine_x[net] = x
    spine_span = {}
    for k, (base, columns, _) in enumerate(rows):
        span = {}
        for column in columns:
            if column.net not in track_y[k]:
                raise ValueError(f"row {k}: net {column.net} has no track")
            ty = track_y[k][column.net]
            sheet.wire(column.layer, column.x, column.y, column.x, ty)
            sheet.via(2 if column.layer == "Metal2" else 3, column.x, ty)
            low, high = span.get(column.net, (column.x, column.x))
            span[column.net] = (min(low, column.x), max(high, column.x))
        for net, ty in track_y[k].items():
            if net not in span:
                raise ValueError(f"row {k}: track {net} has no column")
            low, high = span[net]
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
                sheet.via(3, spine_x[net], ty)
                spine_span.setdefault(net, []).append(ty)
            if high - low < 0.4:
                low, high = low - 0.2, high + 0.2  # M3.d area
            sheet.wire("Metal3", low, ty, high, ty, width=0.29)  # as wide as its pads: no notches
            if net in PORTS and net not in spine_x:
                sheet.label("Metal3", net, high, ty)
    for net, ys in spine_span.items():
        sheet.wire("Metal4", spine_x[net], min(ys), spine_x[net], max(ys))
        if net in PORTS:
            sheet.label("Metal4", net, spine_x[net], max(ys))


if "out" in globals() or __name__ == "__main__":
    built = build()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    built.layout.write(out)
    print(f"daub_cmp: {out}")
