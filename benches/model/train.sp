* ==========================================================================================
* train.sp  whole channel, 1 ms train of 20 us pulses
* ==========================================================================================
* The run deck written by benches/model_sweeps.tcl puts the title, the corner and the model as
* subcircuit daub ahead of this. The channel bench's scene, repeated: one rectifier feeds two
* channels, 50 and 30 kOhm, each with its own sink at 50 uA and its own monitor at code 5. The
* carrier's envelope repeats every 50 us from 1 us, as daub_rect's does once, and the sinks are on
* from 5 to 25 us of each period. ngspice keeps no truncation error on the model's states; the
* carrier holds the steps to a few ns.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/sink.spice

* ---- supplies ----
Vdd   vdd     0   pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0

* ---- coil and rectifier, as in daub_rect ----
.param span = {(vrail - 1.8)/1.5}
.param apre = {vrail + 1.0}
.param a1   = {apre + 0.55 - 0.15*span}
.param a2   = {a1 - 0.35 - 0.45*span}
Vcar  car   0 sin(0 1 13.56meg)
Venv  env   0 pwl(0 0 1u {apre} 5u {apre} 5.2u {a1} 25u {a2} 25.5u {apre} 51u {apre}) r=1u
Brf   rfs   0 V = v(env)*v(car)
Rs    rfs   rf 1.5k
Ccoil rf    0 1p
XD    vrail vrail rf vrail sg13_hv_pmos w=40u l=0.45u ng=8
XCO   vrail 0 cap_cmim w=316u l=316u

* ---- logic: enable at 3 us, code 5, test off; each pin through 2 kOhm ----
Ven   en_s  0 pwl(0 0 3u 0 3.005u {vdd})
Vhi   hi_s  0 pwl(0 0 1u {vdd})
Ren   en_s  en    2k
Rc0   hi_s  code0 2k
Rc2   hi_s  code2 2k
Cen   en    0 4f
Cc0   code0 0 4f
Cc2   code2 0 4f

* ---- sinks: code 6 (50 uA), 20 us in each 50 us ----
Vson  son 0 pulse(0 {vdd} 5u 50n 50n 19.95u 50u)
Vs1   s1  0 pwl(0 0 1u {vdd})
Vs2   s2  0 pwl(0 0 1u {vdd})

* ---- channel a: 50 kOhm electrode ----
Rel_a  vrail vfb_a 50k
Xsk_a  vfb_a 0 vdd son 0 s1 s2 0 daub_sink
Xvbn_a vbn_a 0 daub_vbn_master
Xref_a vref_a 0 daub_vref_src
Xmon_a vrail vdd vdd_por 0 vref_a vbn_a vfb_a atest_a en 0 code0 0 code2 0 flag_a porn_a daub
Cfb_a  vfb_a 0 100f
Cfl_a  flag_a 0 20f
Rat_a  atest_a 0 10Meg

* ---- channel b: 30 kOhm electrode ----
Rel_b  vrail vfb_b 30k
Xsk_b  vfb_b 0 vdd son 0 s1 s2 0 daub_sink
Xvbn_b vbn_b 0 daub_vbn_master
Xref_b vref_b 0 daub_vref_src
Xmon_b vrail vdd vdd_por 0 vref_b vbn_b vfb_b atest_b en 0 code0 0 code2 0 flag_b porn_b daub
Cfb_b  vfb_b 0 100f
Cfl_b  flag_b 0 20f
Rat_b  atest_b 0 10Meg

* trtol 20, as in the channel bench: the carrier's smooth stretches take longer steps
.option klu trtol=20
.control
set wr_singlescale
set wr_vecnames
save v(vrail) v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
tran 0.5n 1m 0 4n
let t_last = time[length(time)-1]
if t_last < 1e-3*0.999
  echo "train: the transient stopped at $&t_last s, before 1e-3 s"
  quit 1
end
wrdata train.dat v(vrail) v(vdd) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)
echo "train_done = 1"
.endc
