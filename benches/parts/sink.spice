* ==========================================================================================
* sink.spice  stimulator's 4-bit current sink on V_fb, bench part
* ==========================================================================================
* I(out) = 20 + 5*code uA. A 5 uA unit is an sg13_hv_nmos of w=12u l=5u, whose Vov of about 0.25 V
* puts the 95 % knee near 0.2 V and whose long L keeps the current flat from the knee to the rail.
.subckt daub_sink out vss vdd on c0 c1 c2 c3
* ---- reference ----
* 16 units, so that vg is stiff enough to charge the segments' gates in 50-100 ns
Iref vdd vg 80u                                        ; DAC reference, 16 units of 5 uA
XMR vg vg vss vss sg13_hv_nmos w=192u l=5u ng=16      ; reference diode, 16 units
* ---- segment enables ----
* sb = NOT (on AND bit), base segment follows on alone
XIB b0b on vdd vss sg13g2_inv_1
XN0 s0b on c0 vdd vss sg13g2_nand2_1
XN1 s1b on c1 vdd vss sg13g2_nand2_1
XN2 s2b on c2 vdd vss sg13g2_nand2_1
XN3 s3b on c3 vdd vss sg13g2_nand2_1
XEB eB b0b vdd vss sg13g2_inv_1
XE0 e0 s0b vdd vss sg13g2_inv_1
XE1 e1 s1b vdd vss sg13g2_inv_1
XE2 e2 s2b vdd vss sg13g2_inv_1
XE3 e3 s3b vdd vss sg13g2_inv_1
* ---- gate switches ----
* The segments are switched at the gate, so that no series device moves the knee. An lv transmission
* gate passes vg (about 0.6 V), because an hv pass device driven from 1.2 V logic has a Vth of about
* vg itself.
XTBP gb b0b vg vdd sg13_lv_pmos w=2u l=0.13u
XTBN gb eB vg vss sg13_lv_nmos w=1u l=0.13u
XKB gb b0b vss vss sg13_hv_nmos w=0.5u l=2u
XT0P g0 s0b vg vdd sg13_lv_pmos w=2u l=0.13u
XT0N g0 e0 vg vss sg13_lv_nmos w=1u l=0.13u
XK0 g0 s0b vss vss sg13_hv_nmos w=0.5u l=2u
XT1P g1 s1b vg vdd sg13_lv_pmos w=2u l=0.13u
XT1N g1 e1 vg vss sg13_lv_nmos w=1u l=0.13u
XK1 g1 s1b vss vss sg13_hv_nmos w=0.5u l=2u
XT2P g2 s2b vg vdd sg13_lv_pmos w=2u l=0.13u
XT2N g2 e2 vg vss sg13_lv_nmos w=1u l=0.13u
XK2 g2 s2b vss vss sg13_hv_nmos w=0.5u l=2u
XT3P g3 s3b vg vdd sg13_lv_pmos w=2u l=0.13u
XT3N g3 e3 vg vss sg13_lv_nmos w=1u l=0.13u
XK3 g3 s3b vss vss sg13_hv_nmos w=0.5u l=2u
* ---- output segments ----
XMB out gb vss vss sg13_hv_nmos w=48u l=5u ng=4        ; base 20 uA
XM0 out g0 vss vss sg13_hv_nmos w=12u l=5u ng=1        ; 5 uA
XM1 out g1 vss vss sg13_hv_nmos w=24u l=5u ng=2        ; 10 uA
XM2 out g2 vss vss sg13_hv_nmos w=48u l=5u ng=4        ; 20 uA
XM3 out g3 vss vss sg13_hv_nmos w=96u l=5u ng=8        ; 40 uA
* ---- estimated wire loads ----
cw_vg vg vss 5f
cw_gb gb vss 2f
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
cw_g3 g3 vss 2f
.ends daub_sink
