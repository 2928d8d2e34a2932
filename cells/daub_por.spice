* daub_por: hysteretic power-on reset for the 1.2 V domain (its own supply pin, vdd_por at the top level).
* DAUB architecture, section "Blocks" (daub_por). por_n = 0 (reset) until vdd passes ~0.93 V (typ, slow ramp),
* 1 above it, 0 again once vdd falls below ~0.86 V.
* Threshold: a delta-Vbe cell of two vdd-fed branches of kit rhigh and substrate pnp (pnpMPA: a plain
* Gummel-Poon model, no self-heating stall at low current or cold):
*   e1 = Veb(Q1, area 1) fed through R1 from vdd; x = Veb(Q2, area 8) + I2*R3 fed through R1' from vdd.
* e1 = x where I1*R3 = Vt*ln(8*R1'/R1)*R1'/R1, so the trip is
*   vdd_trip = Veb(I1) + (R1'/R3)*Vt*ln(8*R1'/R1)  ~ 0.69 V (CTAT, -1.9 mV/K) + 0.24 V (PTAT, +0.8 mV/K),
* a partly compensated bandgap: it moves ~-1.1 mV/K and rests on Veb and a ratio of like resistors, not on a Vth.
* Below the trip e1 > x, above it e1 < x. Below ~0.5 V the pnp currents vanish under leakage and e1 - x is
* ~0.1 mV of either sign: the comparator's built-in offset (~1.7 mV) keeps it on "reset" there.
* Hysteresis: once released, a PMOS shorts R1'b (1/6 of R1'), which lowers the trip by ~65 mV.
* Comparator: hv NMOS pair over an rhigh tail, lv PMOS mirror, then an inverter (q) and the output inverter.
* Biased from the supply, no start-up loop. Every stage fails toward reset: without headroom o sits low, the
* inverter's pull-down is blocked below ~0.6 V, and two small cmim caps hold q and por_n on a fast ramp.
* Current at 1.2 V ~0.8 uA (two branches ~0.22 uA each, tail ~0.35 uA; no other static path once released).
.subckt daub_por vdd vss por_n

* ---- delta-Vbe cell: rhigh units w=0.5u l=80u (~260 kOhm each), matched by construction ----
* branch 1: R1 = 9 units (~2.33 MOhm) into Q1 (one pnp)
XR1A vdd r1a vss rhigh w=0.5u l=80u b=0
XR1B r1a r1b vss rhigh w=0.5u l=80u b=0
XR1C r1b r1c vss rhigh w=0.5u l=80u b=0
XR1D r1c r1d vss rhigh w=0.5u l=80u b=0
XR1E r1d r1e vss rhigh w=0.5u l=80u b=0
XR1F r1e r1f vss rhigh w=0.5u l=80u b=0
XR1G r1f r1g vss rhigh w=0.5u l=80u b=0
XR1H r1g r1h vss rhigh w=0.5u l=80u b=0
XR1I r1h e1 vss rhigh w=0.5u l=80u b=0
XQ1 vss vss e1 pnpMPA a=2p p=6u                  ; unit pnp, ~0.1 uA at the trip
* branch 2: R1' = 9 units (7.5 fixed + 1.5 switched: R1'b) into R3 (2 units) and Q2 (eight pnp)
XR2B vdd r2a vss rhigh w=0.5u l=120u b=0           ; R1'b, 1.5 units: shorted by XMH once released
XR2A r2a r2b vss rhigh w=0.5u l=80u b=0
XR2C r2b r2c vss rhigh w=0.5u l=80u b=0
XR2D r2c r2d vss rhigh w=0.5u l=80u b=0
XR2E r2d r2e vss rhigh w=0.5u l=80u b=0
XR2F r2e r2f vss rhigh w=0.5u l=80u b=0
XR2G r2f r2g vss rhigh w=0.5u l=80u b=0
XR2H r2g x vss rhigh w=0.5u l=120u b=0           ; completes R1'a = 7.5 units
XR3A x r3a vss rhigh w=0.5u l=80u b=0            ; R3 = 2 units: R1/R3 = 4.5 sets the PTAT share
XR3B r3a e2 vss rhigh w=0.5u l=80u b=0
XQ2A vss vss e2 pnpMPA a=2p p=6u                 ; Q2: eight units as separate devices (matching)
XQ2B vss vss e2 pnpMPA a=2p p=6u
XQ2C vss vss e2 pnpMPA a=2p p=6u
XQ2D vss vss e2 pnpMPA a=2p p=6u
XQ2E vss vss e2 pnpMPA a=2p p=6u
XQ2F vss vss e2 pnpMPA a=2p p=6u
XQ2G vss vss e2 pnpMPA a=2p p=6u
XQ2H vss vss e2 pnpMPA a=2p p=6u

* ---- comparator: e1 vs x ----
* hv NMOS pair (Vgs ~0.53 V) over an rhigh tail resistor: the tail node sits ~0.15 V up at every corner (hv Vth
* and Veb fall together with temperature), so o swings from ~0.15 V to vdd; no gate but the pair's loads e1
* and x, so their RC lags match on a fast ramp. No start-up loop. The mirror's diode sits on the x side and
* the output o on the e1 side: o is high only when x > e1 with the stage in saturation; without headroom
* o collapses toward the tail ("reset").
XRTA tail vss vss rhigh w=0.5u l=120u b=0        ; R_tail = 1.5 units, ~0.4 MOhm: tail ~0.35 uA (speed on a 10 us ramp)
XM1 o e1 tail vss sg13_hv_nmos w=6.3u l=1.5u       ; M1 5 % wider: ~1.7 mV built-in offset toward reset, well above
XM2 d2 x tail vss sg13_hv_nmos w=6u l=1.5u         ; the cell's ~0.1 mV leakage error at vdd < 0.5 V
XP2 d2 d2 vdd vdd sg13_lv_pmos w=1u l=2u          ; mirror diode (x side); small gates: mirror pole ~20 ns
XP1 o d2 vdd vdd sg13_lv_pmos w=1u l=2u           ; mirror output (e1 side)
* gain stage: an inverter on o. q = 1 (reset) while o sits at the tail (~0.15 V) and at very low vdd, where o
* stays near 0; q = 0 once o rises past ~0.4 V (release). No static current once released (o at vdd).
XPL q o vdd vdd sg13_lv_pmos w=0.5u l=0.5u        ; small: o carries ~15 fF in all, for speed
XNS q o ns vss sg13_lv_nmos w=0.5u l=0.5u
XNH ns vdd vss vss sg13_hv_nmos w=2u l=0.45u      ; hv, gate at vdd: blocks the pull-down below ~0.6 V (q stays 1)
XCQ vdd q cap_cmim w=5.2u l=5.2u                 ; ~40 fF: on a fast ramp q follows vdd (reset) while every device is
*                                                   still too weak to hold it; ~2x the rest of q's load
* ---- output and hysteresis ----
XION por_n q vss vss sg13_lv_nmos w=2u l=0.13u    ; por_n = NOT q; skewed (strong NMOS): leans low at very low vdd
XIOP por_n q vdd vdd sg13_lv_pmos w=1u l=0.5u
XCP por_n vss cap_cmim w=5.2u l=5.2u              ; ~40 fF: on a fast ramp por_n stays at 0 (the PMOS drain's n-well
*                                                   junction couples it to vdd) while the devices are still off
XMH r2a q vdd vdd sg13_lv_pmos w=1u l=0.5u        ; released (q = 0): shorts R1'b, trip falls by ~0.1 V
* ---- estimated wire loads (resistor-chain links ~2 fF; the comparator inputs 3 fF) ----
cw_e1 e1 vss 3f
cw_x x vss 3f
cw_e2 e2 vss 3f
cw_r2a r2a vss 2f
cw_r1a r1a vss 2f
cw_r1b r1b vss 2f
cw_r1c r1c vss 2f
cw_r1d r1d vss 2f
cw_r1e r1e vss 2f
cw_r1f r1f vss 2f
cw_r1g r1g vss 2f
cw_r1h r1h vss 2f
cw_r2b r2b vss 2f
cw_r2c r2c vss 2f
cw_r2d r2d vss 2f
cw_r2e r2e vss 2f
cw_r2f r2f vss 2f
cw_r2g r2g vss 2f
cw_r3a r3a vss 2f
cw_tail tail vss 1f
cw_d2 d2 vss 1f
cw_o o vss 1f
cw_q q vss 1f
cw_ns ns vss 1f
cw_porn por_n vss 1f
.ends daub_por
