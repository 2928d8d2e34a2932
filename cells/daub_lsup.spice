* daub_lsup: placeholder, not built yet
.subckt daub_lsup vrail vdd vss in out_r outb_r
.ends daub_lsup
