* daub_ladder: placeholder, not built yet
.subckt daub_ladder vref vss vdd en code0 code1 code2 code3 vth
.ends daub_ladder
