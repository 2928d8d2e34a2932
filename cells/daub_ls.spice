* daub_ls: placeholder, not built yet
.subckt daub_ls vrail vdd vss in_r out
.ends daub_ls
