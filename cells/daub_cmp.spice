* daub_cmp: placeholder, not built yet
.subckt daub_cmp vrail vss vfb vth vbn en_r enb_r ok_r rdy_r
.ends daub_cmp
