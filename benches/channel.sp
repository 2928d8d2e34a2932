DAUB whole channel: rectified 13.56 MHz rail, two sinks, 50 and 30 kOhm electrodes
* The same scenario at every corner (DAUB architecture, section Benches): one half-wave rectifier feeds
* two stimulator channels; each has its electrode, its 4-bit sink set to 50 uA, and its own DAUB monitor
* at code 5 (250 mV). Enable rises 2 us before the 20 us pulse; the rail droops over the pulse so that the
* 50 kOhm channel loses headroom mid-pulse and the 30 kOhm channel never does. benches/measure/channel.py
* scores the flags (errors, expected, late_ns).
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
.include benches/parts/sink.spice
.include benches/parts/rect.spice

* logic supply from 0, 1 us ramp; POR pins tied to it
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
* the channel rail: half-wave rectified 13.56 MHz
Xrect vrail 0 daub_rect
* logic sources (0/vdd, 5 ns edges): enable at 3 us; code 5 = 0101; test off
Ven   en 0 pwl(0 0 3u 0 3.005u {vdd})
Vtst  tst_s 0 0
Vc0   c0_s 0 pwl(0 0 1u {vdd})
Vc1   c1_s 0 0
Vc2   c2_s 0 pwl(0 0 1u {vdd})
Vc3   c3_s 0 0
* sink code 6 (20 + 5*6 = 50 uA), on from 5 us to 25 us with 50 ns edges
Vson  son 0 pwl(0 0 5u 0 5.05u {vdd} 25u {vdd} 25.05u 0)
Vs1   s1 0 pwl(0 0 1u {vdd})
Vs2   s2 0 pwl(0 0 1u {vdd})
* channel a: 50 kOhm electrode
Rel_a  vrail vfb_a 50k
Xsk_a  vfb_a 0 vdd son 0 s1 s2 0 daub_sink
Xmon_a vrail vdd vdd_por vfb_a atest_a en tst_s c0_s c1_s c2_s c3_s flag_a porn_a daub_fix
Rat_a  atest_a 0 10Meg      ; tester pin, disconnected
* channel b: 30 kOhm electrode
Rel_b  vrail vfb_b 30k
Xsk_b  vfb_b 0 vdd son 0 s1 s2 0 daub_sink
Xmon_b vrail vdd vdd_por vfb_b atest_b en tst_s c0_s c1_s c2_s c3_s flag_b porn_b daub_fix
Rat_b  atest_b 0 10Meg

.option klu
.control
set wr_singlescale
set wr_vecnames
save v(vrail) v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
tran 0.5n 30u 0 4n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 30e-6*0.999
  echo "channel: the transient stopped at $&t_last s, before 30e-6 s"
  quit 1
end
wrdata channel.dat v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
.endc
.end
