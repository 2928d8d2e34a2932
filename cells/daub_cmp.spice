* daub_cmp: common-gate compliance comparator (DAUB architecture, section Blocks, daub_cmp).
* All devices sg13_hv; powered from the channel rail vrail only; the bias comes from vbn (the gate of the
* chip's 100 nA master, a diode-connected 1u/8u hv NMOS).
* - CG pair: M1 (2 units, source V_fb through series switch MS1 and MQ) and M2 (2 units + 12%, diode,
*   source on the tap through isolation switch MS2) share Vg; both carry ~100 nA (1:1, equal density),
*   PMOS unit loads 0.3u/5u from vp. At trip M1's drain d1 equals Vg (M2's drain), so channel-length
*   modulation cancels at every rail and code (DR-6).
* - Second stage: NMOS pair d1 vs Vg into a symmetric OTA (o3, high = OK) with weak regeneration, an
*   inverter and NOR(fail, rail-bad) -> ok_r. A soft clamp keeps d1 within ~0.15 V above Vg (DR-5).
* - Disabled (en_r low): Vg, vcg (gates of MS1/MS2) at vss, vp at vrail, d1/o3/ok_r held OK, every
*   branch off. Enable: a boost window (~70 ns) pulls vp down and pushes ~1.2 uA into Vg while M1 is
*   idle (MQ off); ~80 ns later MQ connects M1 (q2); ready timer: rdy_r ~170 ns after q2 (DR-1, DR-2).
* - Rail-good: ok_r forced low below 8/3 * vref = 1.60 V of vrail (hysteresis ~50 mV), from a
*   compensated 3/8 divider of identical PMOS diodes against vref, not from a device threshold (DR-8);
*   rdy_r is not affected.
.subckt daub_cmp vrail vss vfb vth vbn en_r enb_r ok_r rdy_r vref

* ---- bias: vbn slave (L=8u as the master) into an hv PMOS diode -> vp ----
* Long vbn slaves keep their source at vss and are switched at the drain: their channel stays formed
* when disabled, so enabling takes little charge from vbn (the shared master's gate). Boost and timer
* slaves are short (small gate area on vbn) and switched at the source.
XNB   nb1  vbn  vss  vss   sg13_hv_nmos w=1u   l=8u      ; master copy: 100 nA
XNBE  vp   en_r nb1  vss   sg13_hv_nmos w=1u   l=0.5u    ; enable switch (drain side)
XPDA  vp   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u    ; 2 load units as diode, 50 nA each
XPDB  vp   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u
XPVH  vp   en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u  ; loads off when disabled
XNPB  vp   vbn  nb2  vss   sg13_hv_nmos w=0.35u l=2u   ; boost: ~+170 nA pulls vp down (short L: little load on vbn)
XNPBE nb2  bst  vss  vss   sg13_hv_nmos w=1u   l=0.5u    ; boost window switch (source side)

* ---- vp2: a small fast bias line (25 nA) for the non-matching PMOS sources, keeping vp's load small ----
XV2N  v2x  vbn  vss  vss   sg13_hv_nmos w=0.3u l=8u      ; ~27 nA
XV2E  vp2  en_r v2x  vss   sg13_hv_nmos w=0.5u l=0.5u
XV2D  vp2  vp2  vrail vrail sg13_hv_pmos w=0.3u l=1u
XV2H  vp2  en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u  ; off when disabled

* ---- switch-gate bias vcg: two NMOS diodes on ~25 nA (~1.3 V at tt); gates of MS1/MS2 ----
XPCG  vcg  vp2  vrail vrail sg13_hv_pmos w=0.3u l=1u    ; ~25 nA from vp2
XNCG1 vcg  vcg  ncg  vss  sg13_hv_nmos w=1u l=2u
XNCG2 ncg  ncg  vss  vss  sg13_hv_nmos w=1u l=2u
XNCGL vcg  enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u    ; MS1/MS2 off when disabled
XGBC  vcg  gbd  vrail vrail sg13_hv_pmos w=1u l=0.5u    ; x2: 800 nA into vcg in the window

* ---- CG pair and loads ----
XPL2A vg   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u    ; M2 load, 2 units, 100 nA
XPL2B vg   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u
XPL1A d1   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u    ; M1 load, unit a
XPL1B d1   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u    ; M1 load, unit b
XM2A  vg   vg   vthi vss  sg13_hv_nmos w=5u l=2u ng=2       ; reference, 2 units of 10 um2, diode
XM2B  vg   vg   vthi vss  sg13_hv_nmos w=5u l=2u ng=2
XM2C  vg   vg   vthi vss  sg13_hv_nmos w=1.2u l=2u      ; +12% W on M2 offsets the tap's rise by I2*Rth (~4 mV)
XM1A  d1   vg   s1   vss  sg13_hv_nmos w=5u l=2u ng=2       ; sense, 2 units: 1:1 with M2, 2.2 mV sigma
XM1B  d1   vg   s1   vss  sg13_hv_nmos w=5u l=2u ng=2
XMS1A vfb  vcg  s0   vss  sg13_hv_nmos w=2u l=0.5u      ; series switch: clips M1's source near vcg-Vth so a
XMS1B vfb  vcg  s0   vss  sg13_hv_nmos w=2u l=0.5u      ;   fall from vrail kicks Vg little; isolates vfb when off
XMQ   s0   q2   s1   vss  sg13_hv_nmos w=4u l=0.5u      ; M1 idle until q2; ~0.1 mV drop after
XMS2A vth  vcg  vthi vss  sg13_hv_nmos w=2u l=0.5u      ; isolation switch, same as MS1 (equal currents)
XMS2B vth  vcg  vthi vss  sg13_hv_nmos w=2u l=0.5u
XVGL  vg   enb_r vss vss  sg13_hv_nmos w=0.5u l=0.5u    ; Vg at vss when disabled
XD1H  d1   en_r vrail vrail sg13_hv_pmos w=0.5u l=0.5u  ; d1 held high (OK) when disabled
* d1 soft clamp into vthi and its twin on M2: at trip d1 = Vg, so the clamp takes from M1's load what
* the twin takes from M2's load, and the trip does not move.
XCLA  d1   d1   xcl  vss  sg13_hv_nmos w=0.3u l=3.6u    ; 1/30 of a CG unit's W/L
XCLS  xcl  vcg  vthi vss  sg13_hv_nmos w=0.5u l=0.5u    ; clamp cut when disabled
XTW   vg   vg   xtw  vss  sg13_hv_nmos w=0.3u l=3.6u    ; twin
XTWS  xtw  vcg  vthi vss  sg13_hv_nmos w=0.5u l=0.5u    ; twin's switch (same as XCLS)
* Vg boost at enable: a vbn-referenced current (gbd mirror) into Vg, on only in the window; sized to
* bring Vg to its highest level (code 15, slow, 1.8 V rail) in the window; excess goes into M2.
XGBN  gbd  vbn  gb1  vss   sg13_hv_nmos w=0.5u l=1u      ; ~400 nA (short L: little load on vbn)
XGBE  gb1  bst  vss  vss   sg13_hv_nmos w=2u l=0.5u      ; (source side)
XGBD  gbd  gbd  vrail vrail sg13_hv_pmos w=0.5u l=0.5u  ; small diode: fast
XGBH  gbd  bst  vrail vrail sg13_hv_pmos w=0.3u l=0.5u  ; mirror hard off outside the window
XGBO  vg   gbd  vrail vrail sg13_hv_pmos w=1.5u l=0.5u  ; x3: ~1.2 uA into Vg

* ---- second stage: NMOS pair d1 vs Vg, symmetric OTA; o3 high = OK ----
XMA   na   d1   cs   vss  sg13_hv_nmos w=2u l=1u
XMB   nb   vg   cs   vss  sg13_hv_nmos w=2u l=1u
XNT   nt1  vbn  vss  vss   sg13_hv_nmos w=0.4u l=2u      ; tail ~200 nA (short L: little load on vbn)
XNTE  cs   en_r nt1  vss   sg13_hv_nmos w=1u l=0.5u      ; enable switch
XPA   na   na   vrail vrail sg13_hv_pmos w=0.5u l=1u
XPAO  o3   na   vrail vrail sg13_hv_pmos w=0.5u l=1u      ; pull-up = I(MA)
XPB   nb   nb   vrail vrail sg13_hv_pmos w=1.2u l=1.2u  ; 4:1 into nm: the fail state costs 50 nA, not 200
XPBO  nm   nb   vrail vrail sg13_hv_pmos w=0.3u l=1.2u
XNM   nm   nm   vss  vss  sg13_hv_nmos w=0.3u l=1.2u
XNMO  o3   nm   vss  vss  sg13_hv_nmos w=1.2u l=1.2u      ; pull-down = I(MB) (1:4 back up)
XO3H  o3   en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u  ; o3 high (OK) when disabled
XI4P  o4   o3   vrail vrail sg13_hv_pmos w=0.6u l=0.5u  ; o4 high = fail
XI4N  o4   o3   vss  vss  sg13_hv_nmos w=0.3u l=0.5u
* weak regeneration (~+-20 nA against the OTA's +-200 nA): o3 never rests mid-rail, so the inverters
* draw no crossing current with V_fb held at the trip point; input-referred hysteresis is sub-mV
XFPL  fp   vp2  vrail vrail sg13_hv_pmos w=0.3u l=1u    ; ~25 nA from vp2
XFP   o3   o4   fp   vrail sg13_hv_pmos w=0.3u l=0.5u
XFN   o3   o4   fn   vss  sg13_hv_nmos w=0.3u l=0.5u
XFNL  fn   vbn  fn2  vss  sg13_hv_nmos w=0.3u l=8u      ; ~13 nA (two in series)
XFNL2 fn2  vbn  vss  vss  sg13_hv_nmos w=0.3u l=8u

* ---- rail-good: a threshold-free 3/8 divider of vrail against vref (0.600 V); rb high = rail bad ----
* Eight identical diode-connected hv PMOS, each in its own n-well tied to its source (no body effect),
* in series from st to vss: equal current through equal devices gives equal drops, so the tap rt sits at
* 3/8 of vrail whatever the devices' thresholds, and the rail is bad below 8/3 * 0.600 = 1.600 V.
* Near the threshold the stack carries only pA (~0.2 V a device), so cmim units (3 + trim : 5) set the
* same ratio for anything faster than ~ms; the stack holds it at DC (a compensated divider). Disabled:
* st at vss (its step at disable takes rt to ~0 through C_top), every cap at ~0 V, no current; enable
* steps st to vrail and the caps put rt on 3/8. No switch on rt: a leak there would outweigh the stack.
XRSP  st   enb_r vrail vrail sg13_hv_pmos w=1u l=0.5u  ; stack top switch, on while enabled
XRSN  st   enb_r vss  vss   sg13_hv_nmos w=0.3u l=0.5u  ; st at vss when disabled
XRS1  rs1  rs1  st   st    sg13_hv_pmos w=1u l=1u     ; 8 equal diodes: ~0.3 nA at 3.3 V typ, ~6 nA fast 70 C;
XRS2  rs2  rs2  rs1  rs1   sg13_hv_pmos w=1u l=1u     ;   small, so their gate and well caps stay small
XRS3  rs3  rs3  rs2  rs2   sg13_hv_pmos w=1u l=1u     ;   against the 40 fF cap units
XRS4  rs4  rs4  rs3  rs3   sg13_hv_pmos w=1u l=1u
XRS5  rt   rt   rs4  rs4   sg13_hv_pmos w=1u l=1u     ; 5 above the tap
XRS6  rs6  rs6  rt   rt    sg13_hv_pmos w=1u l=1u     ; 3 below the tap
XRS7  rs7  rs7  rs6  rs6   sg13_hv_pmos w=1u l=1u
XRS8  vss  vss  rs7  rs7   sg13_hv_pmos w=1u l=1u
* compensating caps, 41 fF units (5.2 um square) as separate instances for matching; rt on the top plates
XRC1  rt   st   cap_cmim w=5.2u l=5.2u                ; C_top: 3 units, st to rt
XRC2  rt   st   cap_cmim w=5.2u l=5.2u
XRC3  rt   st   cap_cmim w=5.2u l=5.2u
XRCT  rt   st   cap_cmim w=2.9u l=2.9u                ; trim: ~3/5 of rt's ~18 fF to ground (gate, wells, wire)
XRC4  rt   vss  cap_cmim w=5.2u l=5.2u                ; C_bot: 5 units, rt to vss
XRC5  rt   vss  cap_cmim w=5.2u l=5.2u
XRC6  rt   vss  cap_cmim w=5.2u l=5.2u
XRC7  rt   vss  cap_cmim w=5.2u l=5.2u
XRC8  rt   vss  cap_cmim w=5.2u l=5.2u
* detector: hv NMOS pair rt (XRA) against vref (XRB, 2.5x XRA's W), PMOS mirror from the vref side;
* rb = XRA's drain, high when I(XRA) < I(XRB): the rail reads bad below rt = vref + n*Ut*ln(2.5) (~+30 mV,
* which puts the falling trip near 1.60 V on a 0.1 V/us ramp after the detector's ~0.4 us lag; 1.67 V
* static). Hysteresis: while bad, XRH joins the vref side (W 5 -> 5.8), +n*Ut*ln(1.16) ~ +5 mV at rt,
* on top of the lag (~0.1 V of vrail between the ramp's trips).
XRT   rn1  vbn  vss  vss   sg13_hv_nmos w=0.6u l=8u     ; tail ~54 nA, master copy (speed at 0.1 V/us)
XRTE  rcs  en_r rn1  vss   sg13_hv_nmos w=1u l=0.5u     ; enable switch (drain side)
XRA   rb   rt   rcs  vss   sg13_hv_nmos w=2u l=2u       ; 4 um2: ~3.5 mV sigma pair (~9 mV of vrail), small
XRB   rm   vref rcs  vss   sg13_hv_nmos w=5u l=2u       ;   gate load on the tap; vref sees gates only
XRH   rm   vref rh1  vss   sg13_hv_nmos w=0.8u l=2u     ; hysteresis device, on while bad
XRHE  rh1  bad  rcs  vss   sg13_hv_nmos w=1u l=0.5u
XRML  rm   rm   vrail vrail sg13_hv_pmos w=0.3u l=5u   ; mirror diode (vref side)
XRMO  rb   rm   vrail vrail sg13_hv_pmos w=0.3u l=5u   ; mirror out: rb high when I(XRA) < I(XRB)
XRBL  rb   enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u    ; not bad when disabled
XRI1P rbb  rb   vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI1N rbb  rb   vss  vss  sg13_hv_nmos w=0.3u l=0.5u
XRI2P bad  rbb  vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI2N bad  rbb  vss  vss  sg13_hv_nmos w=0.3u l=0.5u

* ---- ok_r = NOR(o4, bad) ----
XOKP1 ok1  o4   vrail vrail sg13_hv_pmos w=1u l=0.5u
XOKP2 ok_r bad  ok1  vrail sg13_hv_pmos w=1u l=0.5u
XOKN1 ok_r o4   vss  vss  sg13_hv_nmos w=0.3u l=0.5u
XOKN2 ok_r bad  vss  vss  sg13_hv_nmos w=0.3u l=0.5u

* ---- boost window: tb precharged to vrail, ramps down on ~150 nA; q rises when tb < vrail-|Vtp| ----
XTBP  tb   en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XTBN  tb   vbn  tb1  vss   sg13_hv_nmos w=0.3u l=2u      ; ~150 nA
XTBE  tb1  en_r vss  vss   sg13_hv_nmos w=1u l=0.5u      ; (source side)
XCTB  tb   vss  cap_cmim w=2.6u l=2.6u
XQP   q    tb   vrail vrail sg13_hv_pmos w=0.3u l=1u    ; detector
XQN   q    enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u    ; reset when disabled
XBP1  bs1  q    vrail vrail sg13_hv_pmos w=1u l=0.5u    ; bst = NOR(q, enb_r): high only in the window
XBP2  bst  enb_r bs1 vrail sg13_hv_pmos w=1u l=0.5u
XBN1  bst  q    vss  vss  sg13_hv_nmos w=0.3u l=0.5u
XBN2  bst  enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u

* ---- settle timer: t2 precharged while q is low, ramps down on ~60 nA after the window; q2 rises
*      ~80 ns after the window and connects M1 (XMQ) once Vg has relaxed ----
XT2P  t2   q    vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XT2N  t2x  vbn  vss  vss   sg13_hv_nmos w=0.3u l=4u      ; ~60 nA
XT2E  t2   q    t2x  vss   sg13_hv_nmos w=0.5u l=0.5u
XQ2P  q2   t2   vrail vrail sg13_hv_pmos w=0.3u l=1u    ; detector
XQ2N  q2   enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u    ; reset when disabled

* ---- ready timer: tr precharged while q2 is low, ramps down on ~60 nA once M1 is connected ----
XTRP  tr   q2   vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XTRN  tr1  vbn  vss  vss   sg13_hv_nmos w=0.3u l=4u      ; ~60 nA
XTRE  tr   q2   tr1  vss   sg13_hv_nmos w=1u l=0.5u
XCTR  tr   vss  cap_cmim w=3.5u l=3.5u
XRP1  r1   tr   vrail vrail sg13_hv_pmos w=0.3u l=1u
XRN1  r1   enb_r vss vss  sg13_hv_nmos w=0.3u l=0.5u
XRI3P r2   r1   vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI3N r2   r1   vss  vss  sg13_hv_nmos w=0.3u l=0.5u
XRI4P rdy_r r2  vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI4N rdy_r r2  vss  vss  sg13_hv_nmos w=0.3u l=0.5u

* ---- estimated wire loads ----
cw_vp  vp  vss 3f
cw_vp2 vp2 vss 1f
cw_v2x v2x vss 1f
cw_vcg vcg vss 2f
cw_ncg ncg vss 1f
cw_vg  vg  vss 3f
cw_d1  d1  vss 2f
cw_s1  s1  vss 2f
cw_s0  s0  vss 1f
cw_vthi vthi vss 2f
cw_xcl xcl vss 1f
cw_xtw xtw vss 1f
cw_gbd gbd vss 1f
cw_na  na  vss 1f
cw_nb  nb  vss 1f
cw_nm  nm  vss 1f
cw_cs  cs  vss 1f
cw_o3  o3  vss 2f
cw_o4  o4  vss 1f
cw_fp  fp  vss 1f
cw_fn  fn  vss 1f
cw_fn2 fn2 vss 1f
cw_rt  rt  vss 5f     ; wire and the n-well of XRS6
cw_st  st  vss 1f
cw_rs1 rs1 vss 2f     ; stack nodes: wire and n-well
cw_rs2 rs2 vss 2f
cw_rs3 rs3 vss 2f
cw_rs4 rs4 vss 2f
cw_rs6 rs6 vss 2f
cw_rs7 rs7 vss 2f
cw_rcs rcs vss 1f
cw_rm  rm  vss 1f
cw_rh1 rh1 vss 1f
cw_rb  rb  vss 1f
cw_rbb rbb vss 1f
cw_bad bad vss 1f
cw_ok1 ok1 vss 1f
cw_bs1 bs1 vss 1f
cw_tb  tb  vss 1f
cw_q   q   vss 1f
cw_q2  q2  vss 1f
cw_t2  t2  vss 2f
cw_t2x t2x vss 1f
cw_bst bst vss 2f
cw_tr  tr  vss 1f
cw_r1  r1  vss 1f
cw_r2  r2  vss 1f
.ends daub_cmp
