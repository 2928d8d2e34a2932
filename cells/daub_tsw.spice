* ==========================================================================================
* daub_tsw.spice  production-test switch from atest to V_fb
* ==========================================================================================
* On, a few kOhm is ample against the comparator's 100 nA. Off, the switch must leak at most a few nA
* from vfb at fast, 70 C.
.subckt daub_tsw vrail vss vfb atest on_r onb_r
* NMOS half, 0.15-0.45 V range
* Vgs >= 1.35 V at the slow 1.8 V rail gives about 1 kOhm. At about 10 pA/um off (fast, 70 C) it
* leaks about 50 pA with the full rail across it.
XMN vfb on_r atest vss sg13_hv_nmos w=4u l=0.45u ng=2
* PMOS half, up to vrail
* W is twice the NMOS's for the hole mobility. At the hv minimum L its leakage stays at the NMOS's
* level.
XMP vfb onb_r atest vrail sg13_hv_pmos w=8u l=0.45u ng=2
.ends daub_tsw
