* ==========================================================================================
* channel.sp  whole channel on a rectified 13.56 MHz rail
* ==========================================================================================
* One rectifier feeds two channels, 50 and 30 kOhm, each with its own sink at 50 uA and its own DAUB at
* code 5. The rectifier's level is the corner's rail, so the slow corner runs the least headroom.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
.include benches/parts/sink.spice
.include benches/parts/rect.spice

* ---- supplies ----
Vdd   vdd     0   pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Xrect vrail   0   daub_rect level={vrail}

* ---- logic sources ----
* enable at 3 us, 2 us ahead of the pulse; code 5; test off
Ven   en    0 pwl(0 0 3u 0 3.005u {vdd})
Vtst  tst_s 0 0
Vc0   c0_s  0 pwl(0 0 1u {vdd})
Vc1   c1_s  0 0
Vc2   c2_s  0 pwl(0 0 1u {vdd})
Vc3   c3_s  0 0

* ---- sinks: code 6 (50 uA), on from 5 to 25 us ----
Vson  son 0 pwl(0 0 5u 0 5.05u {vdd} 25u {vdd} 25.05u 0)
Vs1   s1  0 pwl(0 0 1u {vdd})
Vs2   s2  0 pwl(0 0 1u {vdd})

* ---- channel a: 50 kOhm electrode ----
Rel_a  vrail vfb_a 50k
Xsk_a  vfb_a 0 vdd son 0 s1 s2 0 daub_sink
Xmon_a vrail vdd vdd_por vfb_a atest_a en tst_s c0_s c1_s c2_s c3_s flag_a porn_a daub_fix
Rat_a  atest_a 0 10Meg

* ---- channel b: 30 kOhm electrode ----
Rel_b  vrail vfb_b 30k
Xsk_b  vfb_b 0 vdd son 0 s1 s2 0 daub_sink
Xmon_b vrail vdd vdd_por vfb_b atest_b en tst_s c0_s c1_s c2_s c3_s flag_b porn_b daub_fix
Rat_b  atest_b 0 10Meg

* trtol 20 (ngspice's default is 7) lets the carrier's smooth stretches take longer steps: 38 % fewer
* points at slow with the same errors, expected and late_ns, the rail 11 mV lower at the pulse's end
.option klu trtol=20
.control
set wr_singlescale
set wr_vecnames
save v(vrail) v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
tran 0.5n 28u 0 4n
let t_last = time[length(time)-1]
if t_last < 28e-6*0.999
  echo "channel: the transient stopped at $&t_last s, before 28e-6 s"
  quit 1
end
wrdata channel.dat v(vrail) v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
.endc
.end
