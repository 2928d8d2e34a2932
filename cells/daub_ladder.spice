* ==========================================================================================
* daub_ladder.spice  rppd threshold ladder and 16:1 tap selector
* ==========================================================================================
* The string is cut at its vref end and tied to vss at the other, so that a disabled ladder and vth
* rest at vss and never follow vref above an absent vdd. Every unit is its own instance because
* copies made with m share one mismatch draw.
.subckt daub_ladder vref vss vdd en code0 code1 code2 code3 vth

* ---- string ----
* Unit n runs from s(n-1) to s(n), with s0 = vss and s60 = st; tap k is s(15+2k).
* rppd 1 x 28.8 um, 7.5 kOhm at typ, 450 kOhm in all: 1.33 uA and 0.8 uW from vref at typ. The
* comparator's reference branch puts about 32 nA into vth, and the string's Thevenin resistance (at
* most 112 kOhm at typ, 123 kOhm at slow) lifts a tap by at most 3.7 mV; the comparator's pair offset
* takes that out of the trip. 28.8 um^2 a unit for about 0.3 % mismatch.
XR01 vss s01 vss rppd w=1u l=28.8u
XR02 s01 s02 vss rppd w=1u l=28.8u
XR03 s02 s03 vss rppd w=1u l=28.8u
XR04 s03 s04 vss rppd w=1u l=28.8u
XR05 s04 s05 vss rppd w=1u l=28.8u
XR06 s05 s06 vss rppd w=1u l=28.8u
XR07 s06 s07 vss rppd w=1u l=28.8u
XR08 s07 s08 vss rppd w=1u l=28.8u
XR09 s08 s09 vss rppd w=1u l=28.8u
XR10 s09 s10 vss rppd w=1u l=28.8u
XR11 s10 s11 vss rppd w=1u l=28.8u
XR12 s11 s12 vss rppd w=1u l=28.8u
XR13 s12 s13 vss rppd w=1u l=28.8u
XR14 s13 s14 vss rppd w=1u l=28.8u
XR15 s14 s15 vss rppd w=1u l=28.8u
XR16 s15 s16 vss rppd w=1u l=28.8u
XR17 s16 s17 vss rppd w=1u l=28.8u
XR18 s17 s18 vss rppd w=1u l=28.8u
XR19 s18 s19 vss rppd w=1u l=28.8u
XR20 s19 s20 vss rppd w=1u l=28.8u
XR21 s20 s21 vss rppd w=1u l=28.8u
XR22 s21 s22 vss rppd w=1u l=28.8u
XR23 s22 s23 vss rppd w=1u l=28.8u
XR24 s23 s24 vss rppd w=1u l=28.8u
XR25 s24 s25 vss rppd w=1u l=28.8u
XR26 s25 s26 vss rppd w=1u l=28.8u
XR27 s26 s27 vss rppd w=1u l=28.8u
XR28 s27 s28 vss rppd w=1u l=28.8u
XR29 s28 s29 vss rppd w=1u l=28.8u
XR30 s29 s30 vss rppd w=1u l=28.8u
XR31 s30 s31 vss rppd w=1u l=28.8u
XR32 s31 s32 vss rppd w=1u l=28.8u
XR33 s32 s33 vss rppd w=1u l=28.8u
XR34 s33 s34 vss rppd w=1u l=28.8u
XR35 s34 s35 vss rppd w=1u l=28.8u
XR36 s35 s36 vss rppd w=1u l=28.8u
XR37 s36 s37 vss rppd w=1u l=28.8u
XR38 s37 s38 vss rppd w=1u l=28.8u
XR39 s38 s39 vss rppd w=1u l=28.8u
XR40 s39 s40 vss rppd w=1u l=28.8u
XR41 s40 s41 vss rppd w=1u l=28.8u
XR42 s41 s42 vss rppd w=1u l=28.8u
XR43 s42 s43 vss rppd w=1u l=28.8u
XR44 s43 s44 vss rppd w=1u l=28.8u
XR45 s44 s45 vss rppd w=1u l=28.8u
XR46 s45 s46 vss rppd w=1u l=28.8u
XR47 s46 s47 vss rppd w=1u l=28.8u
XR48 s47 s48 vss rppd w=1u l=28.8u
XR49 s48 s49 vss rppd w=1u l=28.8u
XR50 s49 s50 vss rppd w=1u l=28.8u
XR51 s50 s51 vss rppd w=1u l=28.8u
XR52 s51 s52 vss rppd w=1u l=28.8u
XR53 s52 s53 vss rppd w=1u l=28.8u
XR54 s53 s54 vss rppd w=1u l=28.8u
XR55 s54 s55 vss rppd w=1u l=28.8u
XR56 s55 s56 vss rppd w=1u l=28.8u
XR57 s56 s57 vss rppd w=1u l=28.8u
XR58 s57 s58 vss rppd w=1u l=28.8u
XR59 s58 s59 vss rppd w=1u l=28.8u
* top unit 0.8 um short, so the vref switch's 198 Ohm at typ is folded in; what is left over corners
* (+85 Ohm slow, -40 Ohm fast) moves tap 15 by under 0.1 mV
XR60 s59 st vss rppd w=1u l=28.0u

* ---- vref switch, gate and n-well drive, vth pull-down ----
* The switch is an lv PMOS whose gate pg is driven from vref itself, so it stays off with vdd absent.
* Its n-well nw sits at vref when enabled (no body effect) and at vmx, the higher of vdd and vref,
* when disabled. An lv NMOS here would have only vdd - 0.6 V of gate drive and 0.6 V of Vsb, 100:1 in
* Ron over corners. W 60u L 0.18u ng 6: Ron 304 / 198 / 139 Ohm slow / typ / fast, the typical part
* folded into XR60. L 0.18u rather than 0.13u spreads Ron 2.2:1 rather than 3.3:1 over corners and
* leaks 2.6x less when off (about 1 nA at fast 70 C, 25 nA with vdd absent). Gate about 0.1 pF.
XMSW st pg vref nw sg13_lv_pmos w=60u l=0.18u ng=6
* pg pull-up from vref, own n-well at vref: off while en is high (Vgs = en - 0.6 V >= +0.48 V); at
* en low it takes pg to vref in ~40 ns at slow
XMGP pg en vref vref sg13_lv_pmos w=0.5u l=0.13u
* pg pull-down: thick oxide so its off-leak into pg is pA (an lv 1 um NMOS leaks ~1 nA at fast 70 C)
XMGN pg en vss vss sg13_hv_nmos w=1u l=0.45u
* nw drive: an inverter of en between vmx and vref. The pull-up to vmx while en is low needs little
* (nw has no DC load); the pull-down to vref has only en - 0.6 V of Vgs, so 6 um brings nw to vref
* within ~40 ns of enable at slow; off at Vgs = -0.6 V while disabled
XMWP nw en vmx vmx sg13_lv_pmos w=0.5u l=0.13u
XMWN nw en vref vss sg13_lv_nmos w=6u l=0.13u
* vmx: two cross-gated PMOS (n-well at vmx): from vdd while vdd is above vref + |Vtp|, from vref once
* vdd is below vref - |Vtp|; nothing passes vref into a dead vdd. Between the two vmx only floats,
* which costs leakage, never the switch's off state. XMXR long and narrow: its reverse leak into vref
* while vdd is up is ~0.1 nA at fast 70 C
XMXD vmx vref vdd vmx sg13_lv_pmos w=1u l=0.13u
XMXR vmx vdd vref vmx sg13_lv_pmos w=0.5u l=0.5u
* vth pull-down, gated by pg: holds vth at vss whenever the string is off, also with the tree
* unpowered (vdd absent, where vth would float); off when enabled, its leak from the tap (<= 0.4 nA at
* fast 70 C) moves vth by < 0.03 mV
XMPD vth pg vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- code buffers ----
* cN_b = not codeN, cN_t = codeN; each code pin sees one inverter input
XIB0 c0_b code0 vdd vss sg13g2_inv_1
XIT0 c0_t c0_b vdd vss sg13g2_inv_1
XIB1 c1_b code1 vdd vss sg13g2_inv_1
XIT1 c1_t c1_b vdd vss sg13g2_inv_1
XIB2 c2_b code2 vdd vss sg13g2_inv_1
XIT2 c2_t c2_b vdd vss sg13g2_inv_1
XIB3 c3_b code3 vdd vss sg13g2_inv_1
XIT3 c3_t c3_b vdd vss sg13g2_inv_1

* ---- tap selector ----
* A binary tree of 1.2 V transmission gates: code0 picks within a pair, code3 the half.
* NMOS 4 um: at code 15, slow, the tap is 0.45 V and the NMOS has only 0.63 V of Vgs, where 2 um left
* that tap about 1.4 mV higher. The PMOS, with 0.45 V of Vsg there, adds little and stays at 2 um.
* Fifteen NMOS are on whatever the enable, and each tunnels about 0.33 nA/um from its gate at fast
* 70 C, so the NMOS are no wider: 4 um costs 10 nA of disabled vdd current over 2 um.
* Level 1 (code0): taps 2j, 2j+1 -> m1_j
XN1_0 s15 c0_b m1_0 vss sg13_lv_nmos w=4u l=0.13u
XP1_0 s15 c0_t m1_0 vdd sg13_lv_pmos w=2u l=0.13u
XN1_1 s17 c0_t m1_0 vss sg13_lv_nmos w=4u l=0.13u
XP1_1 s17 c0_b m1_0 vdd sg13_lv_pmos w=2u l=0.13u
XN1_2 s19 c0_b m1_1 vss sg13_lv_nmos w=4u l=0.13u
XP1_2 s19 c0_t m1_1 vdd sg13_lv_pmos w=2u l=0.13u
XN1_3 s21 c0_t m1_1 vss sg13_lv_nmos w=4u l=0.13u
XP1_3 s21 c0_b m1_1 vdd sg13_lv_pmos w=2u l=0.13u
XN1_4 s23 c0_b m1_2 vss sg13_lv_nmos w=4u l=0.13u
XP1_4 s23 c0_t m1_2 vdd sg13_lv_pmos w=2u l=0.13u
XN1_5 s25 c0_t m1_2 vss sg13_lv_nmos w=4u l=0.13u
XP1_5 s25 c0_b m1_2 vdd sg13_lv_pmos w=2u l=0.13u
XN1_6 s27 c0_b m1_3 vss sg13_lv_nmos w=4u l=0.13u
XP1_6 s27 c0_t m1_3 vdd sg13_lv_pmos w=2u l=0.13u
XN1_7 s29 c0_t m1_3 vss sg13_lv_nmos w=4u l=0.13u
XP1_7 s29 c0_b m1_3 vdd sg13_lv_pmos w=2u l=0.13u
XN1_8 s31 c0_b m1_4 vss sg13_lv_nmos w=4u l=0.13u
XP1_8 s31 c0_t m1_4 vdd sg13_lv_pmos w=2u l=0.13u
XN1_9 s33 c0_t m1_4 vss sg13_lv_nmos w=4u l=0.13u
XP1_9 s33 c0_b m1_4 vdd sg13_lv_pmos w=2u l=0.13u
XN1_10 s35 c0_b m1_5 vss sg13_lv_nmos w=4u l=0.13u
XP1_10 s35 c0_t m1_5 vdd sg13_lv_pmos w=2u l=0.13u
XN1_11 s37 c0_t m1_5 vss sg13_lv_nmos w=4u l=0.13u
XP1_11 s37 c0_b m1_5 vdd sg13_lv_pmos w=2u l=0.13u
XN1_12 s39 c0_b m1_6 vss sg13_lv_nmos w=4u l=0.13u
XP1_12 s39 c0_t m1_6 vdd sg13_lv_pmos w=2u l=0.13u
XN1_13 s41 c0_t m1_6 vss sg13_lv_nmos w=4u l=0.13u
XP1_13 s41 c0_b m1_6 vdd sg13_lv_pmos w=2u l=0.13u
XN1_14 s43 c0_b m1_7 vss sg13_lv_nmos w=4u l=0.13u
XP1_14 s43 c0_t m1_7 vdd sg13_lv_pmos w=2u l=0.13u
XN1_15 s45 c0_t m1_7 vss sg13_lv_nmos w=4u l=0.13u
XP1_15 s45 c0_b m1_7 vdd sg13_lv_pmos w=2u l=0.13u
* Level 2 (code1): m1_2j, m1_2j+1 -> m2_j
XN2_0 m1_0 c1_b m2_0 vss sg13_lv_nmos w=4u l=0.13u
XP2_0 m1_0 c1_t m2_0 vdd sg13_lv_pmos w=2u l=0.13u
XN2_1 m1_1 c1_t m2_0 vss sg13_lv_nmos w=4u l=0.13u
XP2_1 m1_1 c1_b m2_0 vdd sg13_lv_pmos w=2u l=0.13u
XN2_2 m1_2 c1_b m2_1 vss sg13_lv_nmos w=4u l=0.13u
XP2_2 m1_2 c1_t m2_1 vdd sg13_lv_pmos w=2u l=0.13u
XN2_3 m1_3 c1_t m2_1 vss sg13_lv_nmos w=4u l=0.13u
XP2_3 m1_3 c1_b m2_1 vdd sg13_lv_pmos w=2u l=0.13u
XN2_4 m1_4 c1_b m2_2 vss sg13_lv_nmos w=4u l=0.13u
XP2_4 m1_4 c1_t m2_2 vdd sg13_lv_pmos w=2u l=0.13u
XN2_5 m1_5 c1_t m2_2 vss sg13_lv_nmos w=4u l=0.13u
XP2_5 m1_5 c1_b m2_2 vdd sg13_lv_pmos w=2u l=0.13u
XN2_6 m1_6 c1_b m2_3 vss sg13_lv_nmos w=4u l=0.13u
XP2_6 m1_6 c1_t m2_3 vdd sg13_lv_pmos w=2u l=0.13u
XN2_7 m1_7 c1_t m2_3 vss sg13_lv_nmos w=4u l=0.13u
XP2_7 m1_7 c1_b m2_3 vdd sg13_lv_pmos w=2u l=0.13u
* Level 3 (code2): m2_2j, m2_2j+1 -> m3_j
XN3_0 m2_0 c2_b m3_0 vss sg13_lv_nmos w=4u l=0.13u
XP3_0 m2_0 c2_t m3_0 vdd sg13_lv_pmos w=2u l=0.13u
XN3_1 m2_1 c2_t m3_0 vss sg13_lv_nmos w=4u l=0.13u
XP3_1 m2_1 c2_b m3_0 vdd sg13_lv_pmos w=2u l=0.13u
XN3_2 m2_2 c2_b m3_1 vss sg13_lv_nmos w=4u l=0.13u
XP3_2 m2_2 c2_t m3_1 vdd sg13_lv_pmos w=2u l=0.13u
XN3_3 m2_3 c2_t m3_1 vss sg13_lv_nmos w=4u l=0.13u
XP3_3 m2_3 c2_b m3_1 vdd sg13_lv_pmos w=2u l=0.13u
* Level 4 (code3): m3_0, m3_1 -> vth
XN4_0 m3_0 c3_b vth vss sg13_lv_nmos w=4u l=0.13u
XP4_0 m3_0 c3_t vth vdd sg13_lv_pmos w=2u l=0.13u
XN4_1 m3_1 c3_t vth vss sg13_lv_nmos w=4u l=0.13u
XP4_1 m3_1 c3_b vth vdd sg13_lv_pmos w=2u l=0.13u

* ---- estimated wire loads ----
* string nodes 1 fF, taps 2 fF (strap to the selector), selector nodes 2 fF, code nets 3 fF
cw_s01 s01 vss 1f
cw_s02 s02 vss 1f
cw_s03 s03 vss 1f
cw_s04 s04 vss 1f
cw_s05 s05 vss 1f
cw_s06 s06 vss 1f
cw_s07 s07 vss 1f
cw_s08 s08 vss 1f
cw_s09 s09 vss 1f
cw_s10 s10 vss 1f
cw_s11 s11 vss 1f
cw_s12 s12 vss 1f
cw_s13 s13 vss 1f
cw_s14 s14 vss 1f
cw_s15 s15 vss 2f
cw_s16 s16 vss 1f
cw_s17 s17 vss 2f
cw_s18 s18 vss 1f
cw_s19 s19 vss 2f
cw_s20 s20 vss 1f
cw_s21 s21 vss 2f
cw_s22 s22 vss 1f
cw_s23 s23 vss 2f
cw_s24 s24 vss 1f
cw_s25 s25 vss 2f
cw_s26 s26 vss 1f
cw_s27 s27 vss 2f
cw_s28 s28 vss 1f
cw_s29 s29 vss 2f
cw_s30 s30 vss 1f
cw_s31 s31 vss 2f
cw_s32 s32 vss 1f
cw_s33 s33 vss 2f
cw_s34 s34 vss 1f
cw_s35 s35 vss 2f
cw_s36 s36 vss 1f
cw_s37 s37 vss 2f
cw_s38 s38 vss 1f
cw_s39 s39 vss 2f
cw_s40 s40 vss 1f
cw_s41 s41 vss 2f
cw_s42 s42 vss 1f
cw_s43 s43 vss 2f
cw_s44 s44 vss 1f
cw_s45 s45 vss 2f
cw_s46 s46 vss 1f
cw_s47 s47 vss 1f
cw_s48 s48 vss 1f
cw_s49 s49 vss 1f
cw_s50 s50 vss 1f
cw_s51 s51 vss 1f
cw_s52 s52 vss 1f
cw_s53 s53 vss 1f
cw_s54 s54 vss 1f
cw_s55 s55 vss 1f
cw_s56 s56 vss 1f
cw_s57 s57 vss 1f
cw_s58 s58 vss 1f
cw_s59 s59 vss 1f
cw_st st vss 1f
cw_pg pg vss 2f
cw_nw nw vss 1f
cw_vmx vmx vss 1f
cw_m1_0 m1_0 vss 2f
cw_m1_1 m1_1 vss 2f
cw_m1_2 m1_2 vss 2f
cw_m1_3 m1_3 vss 2f
cw_m1_4 m1_4 vss 2f
cw_m1_5 m1_5 vss 2f
cw_m1_6 m1_6 vss 2f
cw_m1_7 m1_7 vss 2f
cw_m2_0 m2_0 vss 2f
cw_m2_1 m2_1 vss 2f
cw_m2_2 m2_2 vss 2f
cw_m2_3 m2_3 vss 2f
cw_m3_0 m3_0 vss 2f
cw_m3_1 m3_1 vss 2f
cw_c0b c0_b vss 3f
cw_c0t c0_t vss 3f
cw_c1b c1_b vss 3f
cw_c1t c1_t vss 3f
cw_c2b c2_b vss 3f
cw_c2t c2_t vss 3f
cw_c3b c3_b vss 3f
cw_c3t c3_t vss 3f
.ends daub_ladder
