* ==========================================================================================
* vbn.spice  chip's 100 nA bias master on vbn, bench part
* ==========================================================================================
.subckt daub_vbn_master vbn vss
XMB vbn vbn vss vss sg13_hv_nmos w=1u l=8u    ; W/L 1/8, long L: slaves match within ~1 % and vbn ~0.62 V at tt
* 100 MOhm is the order of a cascoded reference's output resistance.
Iref 0 vbn 100n                                 ; the chip's 100 nA reference (outside the IP)
Rref vbn 0 100Meg                               ; its finite output resistance
.ends daub_vbn_master
