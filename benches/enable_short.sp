* ==========================================================================================
* enable_short.sp  flag valid after enable, after 20 us disabled
* ==========================================================================================
.param tdis=20u
.include benches/parts/enable_lanes.spice
.end
