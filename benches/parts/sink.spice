* daub_sink: the stimulator's 4-bit current sink that DAUB watches (bench part, not IP).
* I(out) = 20 + 5*code uA, code = c3..c0 (1.2 V logic), knee ~0.2 V: the drain is DAUB's V_fb.
* A 5 uA unit is an sg13_hv NMOS w=12u l=5u (Vov ~0.25 V, so the current is 95 % of its value near 0.2 V;
* long L keeps the current flat from the knee to the rail).
* The base segment has 4 units, bit k has 2^k units; all drains on out (the only node that sees the rail).
* Reference: a bench current source (the stimulator's DAC reference) into a 16-unit diode-connected device,
* so the shared gate line vg is stiff enough to charge the segments' gates in ~50-100 ns.
* on (1.2 V logic) switches the segment gates: a transmission gate passes vg to a segment's gate when on AND
* its bit, an hv NMOS clamps the gate to vss otherwise (no series device in the output path, so the knee is
* the output device's own). The switches' drive is the 1.2 V logic itself (kit standard cells).
.subckt daub_sink out vss vdd on c0 c1 c2 c3
Iref vdd vg 80u                                        ; DAC reference, 16 units of 5 uA
XMR vg vg vss vss sg13_hv_nmos w=192u l=5u ng=16      ; reference diode, 16 units
* enables: sb = NOT (on AND bit), base segment follows on alone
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
* gate switches: a 1.2 V transmission gate passes vg (~0.6 V) when enabled (an hv pass device driven from
* 1.2 V logic cannot: its Vth is about vg itself); an hv NMOS clamps the gate to vss when not. These gates
* only see <= 0.7 V; the output drains are hv.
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
* output segments
XMB out gb vss vss sg13_hv_nmos w=48u l=5u ng=4        ; base 20 uA
XM0 out g0 vss vss sg13_hv_nmos w=12u l=5u ng=1        ; 5 uA
XM1 out g1 vss vss sg13_hv_nmos w=24u l=5u ng=2        ; 10 uA
XM2 out g2 vss vss sg13_hv_nmos w=48u l=5u ng=4        ; 20 uA
XM3 out g3 vss vss sg13_hv_nmos w=96u l=5u ng=8        ; 40 uA
cw_vg vg vss 5f
cw_gb gb vss 2f
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
cw_g3 g3 vss 2f
.ends daub_sink
