* ==========================================================================================
* daub_dg.spice  deglitcher with start-up blank, 1.2 V domain
* ==========================================================================================
.subckt daub_dg vdd vss ok rdy en flag

* ---- input decode ----
* The gates are hand-made from hv NMOS (pA off) and lv PMOS of L = 0.5 um (0.2 nA/um at ff, 70 C),
* because kit standard cells would leak about 10 nA here at ff, 70 C. Every device in the cell that
* sees a rail across it while off follows the same rule.
XIAN enb en vss vss sg13_hv_nmos w=1u l=0.45u     ; enb = NOT en
XIAP enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
XIBN enf enb vss vss sg13_hv_nmos w=1u l=0.45u    ; enf = buffered en: feeds the timer, so no path from vdd when en = 0
XIBP enf enb vdd vdd sg13_lv_pmos w=2u l=0.5u     ; charges C_T through XMTR when rdy rises
XICN rdyb rdy vss vss sg13_hv_nmos w=1u l=0.45u   ; rdyb = NOT rdy, gates the timer's rdy pull-up
XICP rdyb rdy vdd vdd sg13_lv_pmos w=1u l=0.5u
* chgb = NOT((ok AND rdy) OR tb), low integrates a fail
XADN1 holdb ok na vss sg13_hv_nmos w=1u l=0.45u
XADN2 na rdy vss vss sg13_hv_nmos w=1u l=0.45u
XADN3 holdb tb vss vss sg13_hv_nmos w=1u l=0.45u
XADP1 pa ok vdd vdd sg13_lv_pmos w=1u l=0.5u
XADP2 pa rdy vdd vdd sg13_lv_pmos w=1u l=0.5u
XADP3 holdb tb pa vdd sg13_lv_pmos w=1u l=0.5u
XAEN chgb holdb vss vss sg13_hv_nmos w=2u l=0.45u  ; drives the RC switches (~25 fF)
XAEP chgb holdb vdd vdd sg13_lv_pmos w=2u l=0.5u

* ---- start-up blank timer ----
* tau_T is about 2.6 us typ. The blank ends when rdy rises, or after 2.1-5.7 us with the rail absent.
* T stays charged while en is high, so a later fall of rdy counts as a fail and flag rises when the
* channel rail collapses.
XRT enf t vss rhigh w=0.5u l=410u b=0         ; R_T ~ 1.35 MOhm (rhigh for area; its 1.25x spread fits the 1.5-10 us window)
XCT t vss cap_cmim w=36u l=36u                ; C_T ~ 1.94 pF
XMTC t enb vss vss sg13_hv_nmos w=2u l=0.45u  ; clears T in ~50 ns while en = 0 (both ends of R_T then at 0: no current); hv: pA leakage
XMTR t rdyb enf vdd sg13_lv_pmos w=1u l=0.5u  ; rdy = 1 ends the blank at once (~40 ns to charge C_T); L = 0.5u: sub-nA leakage
* Schmitt on T, tb high while blanking
* The long L keeps the crossbar current below 1.3 uA while T creeps through the threshold, which
* happens only when rdy never comes.
XS1N1 tb t sn1 vss sg13_hv_nmos w=0.5u l=2u
XS1N2 sn1 t vss vss sg13_hv_nmos w=0.5u l=2u
XS1N3 vdd tb sn1 vss sg13_hv_nmos w=0.5u l=2u    ; feedback: sets the rising threshold
XS1P4 tb t sp1 vdd sg13_lv_pmos w=0.5u l=2u
XS1P5 sp1 t vdd vdd sg13_lv_pmos w=0.5u l=2u
XS1P6 vss tb sp1 vdd sg13_lv_pmos w=0.5u l=2u    ; feedback: sets the falling threshold

* ---- asymmetric RC: slow to fail, instant back to OK ----
* A fail must last about 1.3 tau_X (65 ns typ) to flag. Pulses up to 40 ns, a 13.56 MHz half-cycle,
* are ignored at fast, and a steady fail flags within 120 ns at slow.
XMCP r1 chgb vdd vdd sg13_lv_pmos w=2u l=0.5u    ; charge switch: R_on ~ 4 kOhm << R_X at ss, 1.08 V; L = 0.5u: 0.4 nA off at ff 70 C
XRX r1 x vss rppd w=0.5u l=125u b=0              ; R_X ~ 65 kOhm (rppd: 1.22x spread of tau over corners, not rhigh's 1.67x)
XCX x vss cap_cmim w=21u l=21u                   ; C_X ~ 0.66 pF: tau_X ~ 50 ns typ
XMCN x chgb vss vss sg13_hv_nmos w=4u l=0.45u    ; discharge: X to 0 in a few ns, so ripple does not integrate
* Schmitt on X, sb low on a lasting fail
* The hv NMOS side sets the rising threshold at 0.71-0.76 vdd over the corners.
XS2N1 sb x sn2 vss sg13_hv_nmos w=0.5u l=0.45u
XS2N2 sn2 x vss vss sg13_hv_nmos w=0.5u l=0.45u
XS2N3 vdd sb sn2 vss sg13_hv_nmos w=0.5u l=0.45u ; feedback: sets the rising threshold
XS2P4 sb x sp2 vdd sg13_lv_pmos w=1u l=0.5u
XS2P5 sp2 x vdd vdd sg13_lv_pmos w=1u l=0.5u
XS2P6 vss sb sp2 vdd sg13_lv_pmos w=0.5u l=0.5u  ; feedback: falling threshold ~0.45 vdd

* ---- output: flag = NOR(enb, sb) ----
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
