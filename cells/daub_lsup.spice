* ==========================================================================================
* daub_lsup.spice  1.2 V to rail up-shifter, off without vdd
* ==========================================================================================
* qb is a plain inverter of qa, so the latch state is qa alone. At a 0.7 V brown-out the POR holds in
* low and inb resets the latch through MN2. With in held high at 0.7 V the output stays on, because MG
* still sees vdd there.
.subckt daub_lsup vrail vdd vss in out_r outb_r
* ---- 1.2 V drive ----
XI1 inb in vdd vss sg13g2_inv_1
XI2 ind inb vdd vss sg13g2_inv_1
* ---- latch ----
* set and reset NMOS
* MN1 sinks about 6x MP1's current at a 3.3 V rail (slow, 0 C). MN2 is wider, so that at a 0.7 V
* brown-out it still sinks about 6 uA (slow, 0 C), twice MP2's current at a 3.3 V rail.
XMN1 qa ind vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMN2 qb inb vss vss sg13_hv_nmos w=8u l=0.45u ng=4
* latch PMOS, long to lose those fights
* MP1 (20 uA at 3.3 V) is far stronger than MP2 (about 2.5 uA), so that qa leads qb when the rail
* comes up with vdd absent. MP2 sets the on delay of outb_r, about 35 ns at slow, 1.8 V.
XMP1 qa qb vrail vrail sg13_hv_pmos w=0.6u l=3u
XMP2 qb qa vrail vrail sg13_hv_pmos w=0.15u l=6u
* XCQA makes qa ride the rail while it ramps (10 fF against about 15 fF to ground), so the latch powers
* up off with vdd absent. Without it out_r reached 1.8 V in a 1 us ramp.
XCQA vrail qa cap_cmim w=2.6u l=2.6u
* qb pull-down, strong against MP2
* qa then need only reach about 0.5 V when MR lifts it.
XMN3 qb qa vss vss sg13_hv_nmos w=2u l=0.45u
* ---- vdd-missing detector ----
* With vdd gone while the output is on, the pull-up charges d, e falls at about 0.75 V of d and MR
* lifts qa. The latch is off about 2.6 us after vdd steps to 0 (slow, 1.8 V rail), against 36 us when
* the pull-up had to lift qa itself.
* pull-up, diode 0.15/60 and vdd-gated 0.15/50
* Both are drawn as 10 um segments in series, because one 60 um device, or 15-30 um segments, stopped
* ngspice with "timestep too small". 50 um is the shortest vdd-gated length that keeps the current
* with vdd up and the output on at or below 4.6 nA (3.3 V rail, fast). With vdd at 0 and a 1.8 V rail
* it still gives about 0.6 nA (slow, 0 C) to charge d (about 1.7 fF) to MS's threshold.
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
* devices on d, small so that under 1 nA charges d within 2 us
XMG d vdd vss vss sg13_hv_nmos w=0.3u l=0.45u     ; holds d at vss from vdd ~0.7 V up (>> pull-up, MK)
XMS e d vss vss sg13_hv_nmos w=0.15u l=0.45u      ; trips at ~0.75 V of d (slow, 0 C)
XPS e d pl vrail sg13_hv_pmos w=0.15u l=0.45u     ; e high while d is low
XPL pl vss vrail vrail sg13_hv_pmos w=0.15u l=100u ; limits PS to ~5-40 nA, so MS trips low
* The keeper is fed from the rail, not from pl. Fed from pl it starved as MS pulled pl down, and d
* stopped at 0.46 V with 160 nA through PS and MS (fast, 70 C). It is long so that MG, with 4x its
* current at vdd 1.08 V and a 3.3 V rail, still pulls d down when vdd returns.
XMK d e vrail vrail sg13_hv_pmos w=0.15u l=10u     ; d to the rail once e falls (latches "vdd gone")
XMR qa e vrail vrail sg13_hv_pmos w=0.15u l=1u    ; lifts qa while e is low: the latch falls to "off"
* ---- output inverters, about 20 fF of hv gates each ----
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
