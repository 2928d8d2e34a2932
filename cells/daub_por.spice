* daub_por: placeholder, not built yet
.subckt daub_por vdd vss por_n
.ends daub_por
