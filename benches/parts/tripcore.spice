* ==========================================================================================
* tripcore.spice  static trip path and one trip-bench lane, bench parts
* ==========================================================================================
* The logic, deglitcher and POR are left out of the trip path, because they do not move the static
* trip point and a DC sweep through their latches would not be static.
.subckt daub_tripcore vrail vdd vfb code0 code1 code2 code3 ok_r
* bias master and reference
Xvbn  vbn  0 daub_vbn_master
Xvref vref 0 daub_vref_src
* trip path, enabled, with ok_r's down-shifter as load
Xup   vrail vdd 0 vdd en_r enb_r daub_lsup
Xlad  vref 0 vdd vdd code0 code1 code2 code3 vth daub_ladder
Xcmp  vrail 0 vfb vth vbn en_r enb_r ok_r rdy_r vref daub_cmp
Xls   vrail vdd 0 ok_r ok daub_ls
* wire loads as at the top level
cw_vth vth 0 6f
cw_okr ok_r 0 5f
.ends daub_tripcore

* ---- trip-bench lane at a fixed code ----
.subckt daub_triplane vrail vdd c0 c1 c2 c3 ok vfb vhi=0.280 vlo=0.220 tdrop=5u tramp=10u tend=40u
* V_fb behind the sink node's 10 kOhm: vhi at tdrop, held to tramp, linear to vlo at tend
Vf  f 0 pwl(0 0 1u {vrail} {tdrop} {vrail} {tdrop+10n} {vhi} {tramp} {vhi} {tend} {vlo})
Rf  f vfb 10k
Cf  vfb 0 100f   ; the sink's drain, its wiring and the pad, as in the fixture
Xc  vrail vdd vfb c0 c1 c2 c3 ok daub_tripcore
.ends daub_triplane
