* daub_vbn_master: the chip's bias master that DAUB's vbn pin expects (bench part, not IP).
* A diode-connected sg13_hv_nmos carrying 100 nA; daub_cmp mirrors it with NMOS slaves of the same L.
* The 100 nA comes from the chip's reference, modelled as a current source with 100 MOhm of output
* resistance (a cascoded reference's order of magnitude).
.subckt daub_vbn_master vbn vss
XMB vbn vbn vss vss sg13_hv_nmos w=1u l=8u    ; W/L 1/8, long L: slaves match within ~1 % and vbn ~0.62 V at tt
Iref 0 vbn 100n                                 ; the chip's 100 nA reference (outside the IP)
Rref vbn 0 100Meg                               ; its finite output resistance
.ends daub_vbn_master
