* daub_dg: deglitcher with start-up blank (1.2 V domain).
* DAUB architecture, section "Blocks" (daub_dg), with the rail-loss fix: fail = NOT ok, or NOT rdy once
* the enable's start-up blank is over. flag = en AND deglitched(fail).
*   ok   1 = comparator says healthy (0 also when the rail is gone: forced by daub_ls)
*   rdy  1 = comparator valid (0 while it starts and when the rail is gone)
*   en   enable, already gated by POR
* Deglitcher: fail charges node X through rppd into cap_cmim (tau ~ 50 ns); "OK" discharges X at once through
* an NMOS, so carrier ripple never integrates. X drives a 6T Schmitt whose rising threshold is ~0.73 vdd at
* every corner: a fail must last ~1.3 tau (~65 ns typ) to flag; pulses up to ~40 ns (a 13.56 MHz half-cycle)
* are ignored at the fast corner, and a steady fail flags in < 120 ns at the slow corner.
* Start-up blank: node T is an RC timer (rhigh into cap_cmim) charged from the buffered enable. It is cleared
* while en = 0 and pulled up at once when rdy rises, so the blank ends at rdy or after T_blank (2.1-5.7 us) with
* the rail absent. T stays charged while en = 1, so a later rdy fall counts as fail (rail collapse).
* While the blank lasts, or en = 0, X is held at "OK" (T is cleared while en = 0, so tb = 1). No static
* current in any steady state: the RC timer draws nothing once charged, every other node sits at a rail;
* devices that see a rail across them while off are hv NMOS or L >= 0.5u lv PMOS, to keep leakage low at 70 C.
.subckt daub_dg vdd vss ok rdy en flag

* ---- input decode: hand-made gates, hv NMOS (pA off-leakage) and L = 0.5u lv PMOS (0.2 nA/um at ff 70 C);
* kit standard cells would leak ~10 nA here at ff 70 C ----
XIAN enb en vss vss sg13_hv_nmos w=1u l=0.45u     ; enb = NOT en
XIAP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
XIBN enf enb vss vss sg13_hv_nmos w=1u l=0.45u    ; enf = buffered en: feeds the timer, so no path from vdd when en = 0
XIBP enf enb vdd vdd sg13_lv_pmos w=2u l=0.5u     ; charges C_T through XMTR when rdy rises
XICN rdyb rdy vss vss sg13_hv_nmos w=1u l=0.45u   ; rdyb = NOT rdy, gates the timer's rdy pull-up
XICP rdyb rdy vdd vdd sg13_lv_pmos w=1u l=0.5u
* hold = (ok AND rdy) OR tb (AOI21 + inverter): chgb = 0 integrates a fail, 1 holds X at "OK"
XADN1 holdb ok na vss sg13_hv_nmos w=1u l=0.45u
XADN2 na rdy vss vss sg13_hv_nmos w=1u l=0.45u
XADN3 holdb tb vss vss sg13_hv_nmos w=1u l=0.45u
XADP1 pa ok vdd vdd sg13_lv_pmos w=1u l=0.5u
XADP2 pa rdy vdd vdd sg13_lv_pmos w=1u l=0.5u
XADP3 holdb tb pa vdd sg13_lv_pmos w=1u l=0.5u
XAEN chgb holdb vss vss sg13_hv_nmos w=2u l=0.45u  ; drives the RC switches (~25 fF)
XAEP chgb holdb vdd vdd sg13_lv_pmos w=2u l=0.5u

* ---- start-up blank timer: tau_T = R_T * C_T ~ 2.6 us typ ----
XRT enf t vss rhigh w=0.5u l=410u b=0         ; R_T ~ 1.35 MOhm (rhigh for area; its 1.25x spread fits the 1.5-10 us window)
XCT t vss cap_cmim w=36u l=36u                ; C_T ~ 1.94 pF
XMTC t enb vss vss sg13_hv_nmos w=2u l=0.45u  ; clears T in ~50 ns while en = 0 (both ends of R_T then at 0: no current); hv: pA leakage
XMTR t rdyb enf vdd sg13_lv_pmos w=1u l=0.5u  ; rdy = 1 ends the blank at once (~40 ns to charge C_T); L = 0.5u: sub-nA leakage
* current-limited Schmitt on T (inverting: tb = 1 while blanking). hv NMOS (pA leakage, rising threshold
* ~0.73 vdd at every corner), long L keeps the crossbar current <= 1.3 uA while T creeps through the threshold
* (once per enable, only when rdy never comes)
XS1N1 tb t sn1 vss sg13_hv_nmos w=0.5u l=2u
XS1N2 sn1 t vss vss sg13_hv_nmos w=0.5u l=2u
XS1N3 vdd tb sn1 vss sg13_hv_nmos w=0.5u l=2u    ; feedback: sets the rising threshold
XS1P4 tb t sp1 vdd sg13_lv_pmos w=0.5u l=2u
XS1P5 sp1 t vdd vdd sg13_lv_pmos w=0.5u l=2u
XS1P6 vss tb sp1 vdd sg13_lv_pmos w=0.5u l=2u    ; feedback: sets the falling threshold

* ---- asymmetric RC: slow to "fail", instant back to "OK" ----
XMCP r1 chgb vdd vdd sg13_lv_pmos w=2u l=0.5u    ; charge switch: R_on ~ 4 kOhm << R_X at ss, 1.08 V; L = 0.5u: 0.4 nA off at ff 70 C
XRX r1 x vss rppd w=0.5u l=125u b=0              ; R_X ~ 65 kOhm (rppd: 1.22x spread of tau over corners, not rhigh's 1.67x)
XCX x vss cap_cmim w=21u l=21u                   ; C_X ~ 0.66 pF: tau_X ~ 50 ns typ
XMCN x chgb vss vss sg13_hv_nmos w=4u l=0.45u    ; discharge: X to 0 in a few ns, so ripple does not integrate
* Schmitt on X (inverting: sb = 0 once the fail has lasted ~1.3 tau_X). hv NMOS side: rising threshold
* 0.71-0.76 vdd over corners and pA leakage; it draws current only while X is between its thresholds
XS2N1 sb x sn2 vss sg13_hv_nmos w=0.5u l=0.45u
XS2N2 sn2 x vss vss sg13_hv_nmos w=0.5u l=0.45u
XS2N3 vdd sb sn2 vss sg13_hv_nmos w=0.5u l=0.45u ; feedback: sets the rising threshold
XS2P4 sb x sp2 vdd sg13_lv_pmos w=1u l=0.5u
XS2P5 sp2 x vdd vdd sg13_lv_pmos w=1u l=0.5u
XS2P6 vss sb sp2 vdd sg13_lv_pmos w=0.5u l=0.5u  ; feedback: falling threshold ~0.45 vdd

* ---- output: flag = en AND (X above threshold) = NOR(enb, sb); 0 at once when en falls ----
XONA flag enb vss vss sg13_hv_nmos w=1u l=0.45u
XONB flag sb vss vss sg13_hv_nmos w=1u l=0.45u
XOPA po enb vdd vdd sg13_lv_pmos w=2u l=0.5u
XOPB flag sb po vdd sg13_lv_pmos w=2u l=0.5u        ; drives the pin and ~20 fF of wiring in ~1 ns

* ---- estimated wire loads ----
cw_enb enb vss 2f
cw_enf enf vss 3f
cw_rdyb rdyb vss 1f
cw_chgb chgb vss 3f
cw_holdb holdb vss 1f
cw_na na vss 1f
cw_pa pa vss 1f
cw_po po vss 1f
cw_t t vss 3f
cw_tb tb vss 2f
cw_sn1 sn1 vss 1f
cw_sp1 sp1 vss 1f
cw_r1 r1 vss 2f
cw_x x vss 3f
cw_sn2 sn2 vss 1f
cw_sp2 sp2 vss 1f
cw_sb sb vss 2f
.ends daub_dg
