* daub_tsw: DAUB test switch (DAUB architecture, section Blocks): an sg13_hv transmission gate that lets
* the tester force V_fb from atest with the sink off. On: on_r = vrail, onb_r = 0 (from daub_lsup, which
* also turns it off when vdd is absent). The tester forces 150-450 mV (and up to vrail) against the
* comparator's ~100 nA, so a few kOhm on is ample; off, it must leak <= a few nA from vfb at fast 70 C.
.subckt daub_tsw vrail vss vfb atest on_r onb_r
* NMOS half: carries the 0.15-0.45 V range, Vgs >= 1.35 V at the slow 1.8 V rail -> ~1 kOhm there.
* W/L 4/0.45: ~10 pA/um off at fast 70 C, so ~50 pA with full rail across it.
XMN vfb on_r atest vss sg13_hv_nmos w=4u l=0.45u ng=2
* PMOS half: carries the upper range up to vrail (NMOS off there), n-well at vrail. W twice the NMOS
* for the hole mobility; minimum hv PMOS length for the leakage to stay at the NMOS's level.
XMP vfb onb_r atest vrail sg13_hv_pmos w=8u l=0.45u ng=2
.ends daub_tsw
