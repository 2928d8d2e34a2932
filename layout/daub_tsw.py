# ==========================================================================================
# daub_tsw.py  test switch layout from the kit's PCells
# ==========================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Mos, Sheet  # noqa: E402

out = globals().get("out", "build/gds/daub_tsw.gds")
sheet = Sheet("daub_tsw")

# ---- devices: NMOS and PMOS halves side by side, drains in the middle ----
nmos = Mos(sheet, "nmosHV", "4u", "0.45u", 2, 0.0, 0.0)
pmos = Mos(sheet, "pmosHV", "8u", "0.45u", 2, 4.2, 0.0)
gate_n = nmos.gate_strap()
gate_p = pmos.gate_strap()

# ---- ties: substrate beside the NMOS, n-well beside the PMOS ----
# Tie actives sit 0.27 um (ptap) and 0.4 um (ntap) outside ThickGateOx, for latch-up.
sheet.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, -1.80, 0.60)
sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, 7.30, 1.50)
sheet.box("NWell", 4.2 - 0.62, -0.62, 7.30 + 1.0 + 0.62, gate_p[1] + 0.62)

# ---- tracks on Metal2: atest on the sources, vfb on the drains ----
TRACKS = {"atest": 0.45, "vfb": 1.55}
for device in (nmos, pmos):
    sheet.via1(device.strip_x(0), TRACKS["atest"])
    sheet.via1(device.strip_x(2), TRACKS["atest"])
    sheet.via1(device.strip_x(1), TRACKS["vfb"])
for net, y in TRACKS.items():
    sheet.wire("Metal2", nmos.strip_x(0), y, pmos.strip_x(2), y)
sheet.wire("Metal2", pmos.strip_x(2), TRACKS["atest"], pmos.strip_x(2) + 2.2, TRACKS["atest"])
sheet.wire("Metal2", pmos.strip_x(1), TRACKS["vfb"], pmos.strip_x(1) + 3.0, TRACKS["vfb"])

# ---- gates up to Metal2 ----
for (x, y) in (gate_n, gate_p):
    sheet.via1(x, y)
    sheet.wire("Metal2", x, y, x, y + 0.8)

# ---- ports ----
sheet.label("Metal2", "atest", pmos.strip_x(2) + 2.0, TRACKS["atest"])
sheet.label("Metal2", "vfb", pmos.strip_x(1) + 2.8, TRACKS["vfb"])
sheet.label("Metal2", "on_r", gate_n[0], gate_n[1] + 0.7)
sheet.label("Metal2", "onb_r", gate_p[0], gate_p[1] + 0.7)
sheet.label("Metal1", "vss", -1.80 + 0.39, 0.60 + 0.39)
sheet.label("Metal1", "vrail", 7.30 + 0.5, 1.50 + 0.5)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
sheet.layout.write(out)
print(f"daub_tsw: {out}")
