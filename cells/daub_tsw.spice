* daub_tsw: placeholder, not built yet
.subckt daub_tsw vrail vss vfb atest on_r onb_r
.ends daub_tsw
