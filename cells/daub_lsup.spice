* daub_lsup: DAUB up-shifter, 1.2 V domain -> channel rail (DAUB architecture, section Blocks); used for
* en -> en_r/enb_r and test -> tst_r/tstb_r. out_r follows in (0 / vrail), outb_r is its complement.
* A cross-coupled hv PMOS latch set and reset by hv NMOS from the 1.2 V side; qb is a plain inverter of
* qa (MP2/MN3), so the latch state is qa alone. "On" (qa low) is held only by MN1, whose gate is the
* buffered input. With vdd absent both input NMOS are off and a rail-side vdd-missing detector resets
* the latch: the vdd-good pull-up (a diode and a vdd-gated hv PMOS, long and narrow) charges a small
* node d that MG holds at vss while vdd is up; at ~0.75 V of d the detector latches (e low) and MR lifts
* qa, so the latch falls to "off" (out_r low, outb_r high) even if it started "on": ~2.6 us after vdd
* steps to 0 at slow, 1.8 V rail, against ~36 us when the same pull-up had to lift qa (~25 fF) itself.
* The pull-up conducts only while vdd is up and the output is on (MPQ, gated by qa): 3.7-4.6 nA at a
* 3.3 V rail over corners, ~0 at 1.8 V. At a 0.7 V brown-out the system's POR holds in low, and inb
* (0.7 V) resets the latch through MN2, sized to overpower MP2 there.
* (With in held high at 0.7 V the output stays on: MG still sees vdd there.)
* No other static current: every other branch is a CMOS pair or is cut in both steady states.
.subckt daub_lsup vrail vdd vss in out_r outb_r
* ---- 1.2 V side: complementary drive from kit inverters ----
XI1 inb in vdd vss sg13g2_inv_1
XI2 ind inb vdd vss sg13g2_inv_1
* ---- latch ----
* set/reset NMOS. MN1 (Vgs = vdd >= 1.08 V) sinks ~6x MP1's current at a 3.3 V rail (slow, 0 C).
* MN2 is wider: at a 0.7 V brown-out (in low) it sinks ~6 uA at slow 0 C, ~2x MP2 at a 3.3 V rail.
XMN1 qa ind vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMN2 qb inb vss vss sg13_hv_nmos w=8u l=0.45u ng=4
* latch PMOS: long, so that they lose those fights; they only charge the output inverters' gates
* (and CQA on qa). MP1 (20 uA at 3.3 V) is far stronger than MP2 (~2.5 uA) so that qa leads qb when
* the rail comes up with vdd absent; MP2 sets the "on" delay of outb_r (~35 ns at slow, 1.8 V).
XMP1 qa qb vrail vrail sg13_hv_pmos w=0.6u l=3u
XMP2 qb qa vrail vrail sg13_hv_pmos w=0.15u l=6u
* qa rides the rail while it ramps (10 fF cmim against ~15 fF to ground), so the latch powers up "off"
* with vdd absent and out_r does not follow the rail up (without it, out_r reached 1.8 V in a 1 us ramp)
XCQA vrail qa cap_cmim w=2.6u l=2.6u
* qb = not qa: pull-down of the qb inverter (with MP2), so the latch falls when qa rises; strong against
* MP2, so that qa need only reach ~0.5 V when MR lifts it
XMN3 qb qa vss vss sg13_hv_nmos w=2u l=0.45u
* ---- vdd-missing detector: d rises, e falls when vdd is gone while the output is on ----
* pull-up: a diode, then the vdd-gated device, n-wells at the rail, drawn as 10 um segments in series
* (one 60 um device, or 15-30 um segments, stalled ngspice with 'timestep too small'). Diode 0.15/60;
* vdd-gated 0.15/50, the shortest that keeps the vdd-up current (qa low) <= 4.6 nA at 3.3 V, fast:
* vdd = 0 at a 1.8 V rail it gives ~0.6 nA (slow, 0 C), which charges d (~1.7 fF) to MS's threshold.
XMW1A w1 pw vrail vrail sg13_hv_pmos w=0.15u l=10u
XMW1B w2 pw w1 vrail sg13_hv_pmos w=0.15u l=10u
XMW1C w3 pw w2 vrail sg13_hv_pmos w=0.15u l=10u
XMW1D w4 pw w3 vrail sg13_hv_pmos w=0.15u l=10u
XMW1E w5 pw w4 vrail sg13_hv_pmos w=0.15u l=10u
XMW1F pw pw w5 vrail sg13_hv_pmos w=0.15u l=10u
XMW2A w6 vdd pw vrail sg13_hv_pmos w=0.15u l=10u
XMW2B w7 vdd w6 vrail sg13_hv_pmos w=0.15u l=10u
XMW2C w8 vdd w7 vrail sg13_hv_pmos w=0.15u l=10u
XMW2D w9 vdd w8 vrail sg13_hv_pmos w=0.15u l=10u
XMW2E pq vdd w9 vrail sg13_hv_pmos w=0.15u l=10u
XMPQ d qa pq vrail sg13_hv_pmos w=0.15u l=0.45u   ; opens the pull-up while out_r is off: no current then
* d: every device on it is minimum size, so that < 1 nA charges it within ~2 us
XMG d vdd vss vss sg13_hv_nmos w=0.3u l=0.45u     ; holds d at vss from vdd ~0.7 V up (>> pull-up, MK)
XMS e d vss vss sg13_hv_nmos w=0.15u l=0.45u      ; trips at ~0.75 V of d (slow, 0 C)
XPS e d pl vrail sg13_hv_pmos w=0.15u l=0.45u     ; e high while d is low
XPL pl vss vrail vrail sg13_hv_pmos w=0.15u l=100u ; limits PS to ~5-40 nA, so MS trips low
* keeper from the rail, not from pl: fed from pl it starved as MS pulled pl down, and d stopped at
* 0.46 V with 160 nA through PS and MS (fast, 70 C). Long, so that MG (4x its current at vdd 1.08 V,
* 3.3 V rail) still pulls d down when vdd returns.
XMK d e vrail vrail sg13_hv_pmos w=0.15u l=10u     ; d to the rail once e falls (latches "vdd gone")
XMR qa e vrail vrail sg13_hv_pmos w=0.15u l=1u    ; lifts qa while e is low: the latch falls to "off"
* ---- rail-side output inverters: each drives ~20 fF of hv gates ----
XMPO1 out_r qa vrail vrail sg13_hv_pmos w=2u l=0.45u
XMNO1 out_r qa vss vss sg13_hv_nmos w=1u l=0.45u
XMPO2 outb_r qb vrail vrail sg13_hv_pmos w=2u l=0.45u
XMNO2 outb_r qb vss vss sg13_hv_nmos w=1u l=0.45u
* ---- estimated wire loads ----
cw_inb inb vss 1f
cw_ind ind vss 1f
cw_qa qa vss 2f
cw_qb qb vss 2f
cw_pw pw vss 1f
cw_pq pq vss 0.5f
cw_pl pl vss 0.5f
cw_d d vss 0.5f
cw_e e vss 1f
cw_w1 w1 vss 0.5f
cw_w2 w2 vss 0.5f
cw_w3 w3 vss 0.5f
cw_w4 w4 vss 0.5f
cw_w5 w5 vss 0.5f
cw_w6 w6 vss 0.5f
cw_w7 w7 vss 0.5f
cw_w8 w8 vss 0.5f
cw_w9 w9 vss 0.5f
.ends daub_lsup
