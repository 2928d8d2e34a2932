* ==========================================================================================
* enable.sp  flag valid after enable, after 1 ms disabled
* ==========================================================================================
.param tdis=1m
.include benches/parts/enable_lanes.spice
.end
