* daub_dg: placeholder, not built yet
.subckt daub_dg vdd vss in arm flag
.ends daub_dg
