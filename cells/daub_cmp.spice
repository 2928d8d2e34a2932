* ==========================================================================================
* daub_cmp.spice  common-gate compliance comparator with rail-good
* ==========================================================================================
* The rail-good stack is the one place with sg13_lv_pmos: it hangs from an hv feed, each element
* holds an eighth of the stack, and near threshold the lv device's current spreads far less over the
* corners than an hv one's (84 pA at 1.6 V, ss, 0 C, against 23 nA at ff, 70 C).
.subckt daub_cmp vrail vss vfb vth vbn en_r enb_r ok_r rdy_r vref

* ---- bias ----
* Long vbn slaves keep their source at vss and are switched at the drain, so their channel stays
* formed while disabled and enabling takes little charge from vbn.
XNB   nb1  vbn  vss  vss   sg13_hv_nmos w=1u   l=8u      ; master copy, 94 nA
XNBE  vp   en_r nb1  vss   sg13_hv_nmos w=1u   l=0.5u
XPDA  vp   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u     ; diodes
XPDB  vp   vp   vrail vrail sg13_hv_pmos w=0.3u l=5u
XPVH  vp   en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XNPB  vp   vbn  nb2  vss   sg13_hv_nmos w=1.4u l=4u      ; vp boost in the window, 266 nA
XNPBE nb2  bst  vss  vss   sg13_hv_nmos w=1u   l=0.5u

* second line vp2 for the sources that need no matching
* The enable edge lifts vp2 above the rail through its switches and en_r's wiring, and the 26 nA
* slave alone needs about 2 us to bring it down, while vcg, vgh and d1's twin go unfed. The boost
* takes it below its level within the window, and the diode returns it from below.
XV2N  v2x  vbn  vss  vss   sg13_hv_nmos w=0.3u l=8u      ; 26 nA
XV2E  vp2  en_r v2x  vss   sg13_hv_nmos w=0.5u l=0.5u
XV2D  vp2  vp2  vrail vrail sg13_hv_pmos w=0.3u l=1u
XV2H  vp2  en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XV2B  vp2  vbn  nv2  vss   sg13_hv_nmos w=1u   l=2u      ; vp2 boost in the window, 387 nA
XV2BE nv2  bst  vss  vss   sg13_hv_nmos w=1u   l=0.5u

* ---- switch gate vcg ----
* Two long NMOS diodes put vcg at 1.19 V (fast) to 1.53 V (slow), so the series switches still
* conduct at code 15. The net's own wiring, about 50 fF drawn, takes the kick of a V_fb fall from
* the rail, which would otherwise pinch MS1 and MS2 for about 100 ns; a cmim on top slowed enable.
XPCG  vcg  vp2  vrail vrail sg13_hv_pmos w=0.3u l=1u     ; 25 nA
XNCG1 vcg  vcg  ncg  vss   sg13_hv_nmos w=0.5u l=4u
XNCG2 ncg  ncg  vss  vss   sg13_hv_nmos w=0.5u l=4u
XNCGL vcg  enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u
XGBC  vcg  gbd  vrail vrail sg13_hv_pmos w=2u l=0.5u     ; 4x: vcg up within the window at fast, 1.8 V

* ---- common-gate pair ----
* The reference side runs at a third of the sense side's current at equal density, so the tap carries
* about 32 nA and the ladder's string can be 450 kOhm. Every device on the reference side is one unit
* of its sense-side twin, which has three, so the ratio holds at every corner, rail and code. At the
* trip d1 equals Vg, so channel-length modulation cancels as well.
XPL2  vg   vp   vrail vrail sg13_hv_pmos w=0.3u l=7.5u   ; one load unit, about 37 nA
XPL1A d1   vp   vrail vrail sg13_hv_pmos w=0.3u l=7.5u   ; three units
XPL1B d1   vp   vrail vrail sg13_hv_pmos w=0.3u l=7.5u
XPL1C d1   vp   vrail vrail sg13_hv_pmos w=0.3u l=7.5u
XM2A  vg   vg   vthi vss   sg13_hv_nmos w=1.65u l=2u     ; reference, diode, two units
XM2B  vg   vg   vthi vss   sg13_hv_nmos w=1.65u l=2u
XM2C  vg   vg   vthi vss   sg13_hv_nmos w=0.3u l=1.5u    ; +12 % centres the hysteresis band on the code
XM1A  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u     ; sense, six units, common-centroid with M2
XM1B  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u
XM1C  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u
XM1D  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u
XM1E  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u
XM1F  d1   vg   s1   vss   sg13_hv_nmos w=1.65u l=2u
XMS1  vfb  vcg  s0   vss   sg13_hv_nmos w=3u l=0.5u ng=3 ; clips M1's source below vcg
XMQ   s0   q2   s1   vss   sg13_hv_nmos w=3u l=0.5u ng=3 ; M1 idle until q2

* s0 sink: with V_fb at the rail it holds s0 a Vgs below vcg (about 0.75 V) instead of letting it
* creep up to vcg, so a fall from the rail swings M1's source half as far and kicks Vg less. After
* enable it also brings s0 down from the level that vcg's boost left. The diode cuts it off with
* V_fb near the trip points, where it would only add to the current drawn from V_fb.
XSKD  s0   s0   sk2  vss   sg13_hv_nmos w=0.5u l=0.5u
XSKE  sk2  en_r sk1  vss   sg13_hv_nmos w=0.5u l=0.5u
XSK   sk1  vbn  vss  vss   sg13_hv_nmos w=0.6u l=8u      ; 52 nA
* The series switches run at 37 nA/um: at fast, 1.8 V and code 15 a switch at twice that density
* left vthi floating up with Vg in one mismatch sample, and the flag stuck at fail.
XMS2  vth  vcg  vtq  vss   sg13_hv_nmos w=1u l=0.5u      ; isolation, one finger of MS1's three
XMQR  vtq  en_r vthi vss   sg13_hv_nmos w=1u l=0.5u      ; one finger of MQ, so both paths drop alike
XVGL  vg   enb_r vss vss   sg13_hv_nmos w=0.5u l=0.5u
XD1H  d1   en_r vrail vrail sg13_hv_pmos w=0.5u l=0.5u

* d1 soft clamp and its twin: a PMOS from d1 to vss whose gate sits on vthi, in its own n-well at
* d1, so that d1 stops about 0.1 V above Vg for a 15 mV OK decision at every corner and none of its
* current enters the tap. An NMOS clamp into vthi put the whole of M1's load into the tap whenever
* V_fb was high. At the trip the clamp carries a few nA and its twin a third of that.
XCLA  xcl  vthi d1   d1    sg13_hv_pmos w=0.3u l=1.5u
XCLS  xcl  en_r vss  vss   sg13_hv_nmos w=0.5u l=0.5u
XTW   xtw  vthi vg   vg    sg13_hv_pmos w=0.3u l=4.5u    ; a third of XCLA's W/L
XTWS  xtw  en_r vss  vss   sg13_hv_nmos w=0.5u l=0.5u

* d1 fail-side clamp: XFC holds d1 about 0.1 V below Vg up to about 12 mV of fail overdrive, set by
* the W/L ratio of XGH to XFC, so a 5 mV OK decision after a search step lifts d1 by 0.1 V rather than
* 0.6 V. XFCP caps the clamp's current, so a deep fail draws at most about 60 nA more from V_fb.
* vgh's feed flows into Vg and its twin feeds d1. At slow, 1.8 V and codes 13 to 15 vgh nears the
* rail and its feed falls, which moves those trips about 4 mV low; a twin through a diode matched to
* XGH would keep the ratio but hangs its node's capacitance on d1 and slows every decision.
XGHP  vgh  vp2  vrail vrail sg13_hv_pmos w=0.3u l=6u     ; vgh feed, a third of XGHT
XGHT  d1   vp2  vrail vrail sg13_hv_pmos w=0.9u l=6u ng=3 ; three times XGHP
XGH   vgh  vgh  vg   vss   sg13_hv_nmos w=2u l=0.5u      ; vgh = Vg + Vgs, wide: vgh clears a 1.8 V rail
XFCP  fcs  vp   vrail vrail sg13_hv_pmos w=0.3u l=4u     ; clamp limit, about 60 nA
XFC   fcs  vgh  d1   vss   sg13_hv_nmos w=1u l=0.5u      ; half of XGH's W/L
XGBV  vgh  gbd  vrail vrail sg13_hv_pmos w=1u l=0.5u     ; lifts vgh past its level in the window

* Vg boost in the window; M2 takes the excess
* At fast and a 1.8 V rail the window leaves about 80 ns once gbd has settled, and at code 15 Vg has
* to climb 1 V in it. XGBO at five times XGBD gets it there under mismatch; a Vg left short is lifted
* by its load alone, which takes up to a microsecond. vgh is lifted past its level for the same
* reason: from above it falls back through XGH within about 100 ns, from below its feed alone takes
* microseconds.
XGBN  gbd  vbn  gb1  vss   sg13_hv_nmos w=1u l=2u        ; 387 nA
XGBE  gb1  bst  vss  vss   sg13_hv_nmos w=2u   l=0.5u
XGBD  gbd  gbd  vrail vrail sg13_hv_pmos w=0.5u l=0.5u
XGBH  gbd  bst  vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XGBO  vg   gbd  vrail vrail sg13_hv_pmos w=2.5u l=0.5u    ; 1.9 uA

* ---- second stage: d1 against Vg, latching load ----
* The cross-coupled loads are 1.1 times the diodes: the tail current still snaps to one side and o3
* slews at full current, however slowly d1 crosses, while the latch's threshold stays within the
* few tens of mV that d1 moves for a 5 mV decision. The inputs are wide and short, so that their
* common source keeps the tail out of triode as d1 crosses Vg at 0.7 V (code 0).
XMA   na   d1   cs   vss   sg13_hv_nmos w=2u l=0.5u
XMB   nb   vg   cs   vss   sg13_hv_nmos w=2u l=0.5u
XNT   nt1  vbn  vss  vss   sg13_hv_nmos w=2.25u l=4u     ; tail 0.42 uA: the fall from the rail
XNTE  cs   en_r nt1  vss   sg13_hv_nmos w=1u l=0.5u
XPA   na   na   vrail vrail sg13_hv_pmos w=0.5u l=0.5u
XPAX  na   nb   vrail vrail sg13_hv_pmos w=0.55u l=0.5u
XPB   nb   nb   vrail vrail sg13_hv_pmos w=0.5u l=0.5u
XPBX  nb   na   vrail vrail sg13_hv_pmos w=0.55u l=0.5u

* output: o3 pulled up by four times the na side and down by four times the nb side; high = OK. The
* nb side mirrors at two thirds into nm, so the fail state costs 0.13 uA rather than 0.2 uA. XNMB
* keeps a few nA in nm, so that nm starts near its threshold, not at 0 V, when the latch flips.
XPAO  o3   na   vrail vrail sg13_hv_pmos w=2u l=0.5u      ; 4x: outruns XNMO, held on by o3's rise
XPBO  nm   nb   vrail vrail sg13_hv_pmos w=0.5u l=0.75u
XNM   nm   nm   vss  vss   sg13_hv_nmos w=0.5u l=0.5u
XNMB  nm   vp2  vrail vrail sg13_hv_pmos w=0.3u l=12u    ; nm prebias, half of XGHP
XNMO  o3   nm   vss  vss   sg13_hv_nmos w=3u l=0.5u
XO3H  o3   en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u

* o4 high = fail; the NMOS limit caps the crossing current while o3 slews. The limit hangs on vcg,
* not vbn: i4 jumps at every OK decision, and on vbn that kick moved every slave at once.
XI4P  o4   o3   vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XI4N  o4   o3   i4   vss   sg13_hv_nmos w=0.3u l=0.5u
XI4L  i4   vcg  vss  vss   sg13_hv_nmos w=0.3u l=8u      ; 0.7-1.3 uA
XO4L  o4   enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u    ; o4 low (OK) while vcg is off

* ---- rail-good: 3/8 of the rail against vref ----
* Eight equal lv PMOS diodes, each in its own well, give a threshold-free 3/8 tap. The feed caps
* the stack at about 115 nA on a high rail and drops only a few mV near 1.6 V; st then sits below
* the rail at fast, which still reads good. The feed hangs on vp, not vp2: vp2 takes a microsecond to
* settle after enable and lags a falling rail, and either let st sag or stay high. The cmim units
* (3 + trim : 5) hold the same ratio for anything faster than the stack. st is precharged from
* enable to the window's end, because the feed alone would take microseconds to lift the caps.
XRSI  st   vp   vrail vrail sg13_hv_pmos w=0.5u l=3u     ; stack feed, 115 nA
XRSP  sp   enb_r vrail vrail sg13_hv_pmos w=1u l=0.5u
XRSQ  st   q    sp   vrail sg13_hv_pmos w=1u l=0.5u
XRSN  st   enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u
XRS1  rs1  rs1  st   st    sg13_lv_pmos w=1.3u l=1u
XRS2  rs2  rs2  rs1  rs1   sg13_lv_pmos w=1.3u l=1u
XRS3  rs3  rs3  rs2  rs2   sg13_lv_pmos w=1.3u l=1u
XRS4  rs4  rs4  rs3  rs3   sg13_lv_pmos w=1.3u l=1u
XRS5  rt   rt   rs4  rs4   sg13_lv_pmos w=1.3u l=1u
XRS6  rs6  rs6  rt   rt    sg13_lv_pmos w=1.3u l=1u
XRS7  rs7  rs7  rs6  rs6   sg13_lv_pmos w=1.3u l=1u
XRS8  vss  vss  rs7  rs7   sg13_lv_pmos w=1.3u l=1u
XRC1  rt   st   cap_cmim w=5.2u l=5.2u
XRC2  rt   st   cap_cmim w=5.2u l=5.2u
XRC3  rt   st   cap_cmim w=5.2u l=5.2u
XRCT  rt   st   cap_cmim w=2.9u l=2.9u                    ; trim for the tap's gate and wiring
XRC4  rt   vss  cap_cmim w=5.2u l=5.2u
XRC5  rt   vss  cap_cmim w=5.2u l=5.2u
XRC6  rt   vss  cap_cmim w=5.2u l=5.2u
XRC7  rt   vss  cap_cmim w=5.2u l=5.2u
XRC8  rt   vss  cap_cmim w=5.2u l=5.2u

* detector: rb high (bad) when I(XRA) < I(XRB); the wider vref side sets the threshold a few mV
* above vref at the tap. XRH joins the vref side as soon as rb starts to rise: the feedback shortens
* the detector's lag on a slow ramp and adds hysteresis.
XRT   rn1  vbn  vss  vss   sg13_hv_nmos w=1.5u l=8u      ; tail 143 nA, for the drawn nodes
XRTE  rcs  en_r rn1  vss   sg13_hv_nmos w=1u l=0.5u
XRA   rb   rt   rcs  vss   sg13_hv_nmos w=4u l=1u        ; wide: the tail keeps its headroom at slow
XRB   rm   vref rcs  vss   sg13_hv_nmos w=5u l=1u
XRH   rm   vref rh1  vss   sg13_hv_nmos w=1u l=1u
XRHE  rh1  rb   rcs  vss   sg13_hv_nmos w=1u l=0.5u
XRML  rm   rm   vrail vrail sg13_hv_pmos w=0.3u l=2.5u    ; half of 5 um: rm's gates were the lag
XRMO  rb   rm   vrail vrail sg13_hv_pmos w=0.3u l=2.5u    ; as XRML
XRBL  rb   enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u
XRI1P rbb  rb   vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI1N rbb  rb   vss  vss   sg13_hv_nmos w=0.3u l=0.5u
XRI2P bad  rbb  vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI2N bad  rbb  vss  vss   sg13_hv_nmos w=0.3u l=0.5u

* ---- ok_r = NOR(o4, bad) ----
* The pull-up is limited (bypassed while disabled), so a slow fall of o4 draws little.
XOKL  okl  vp   vrail vrail sg13_hv_pmos w=1.2u l=1u      ; about 0.9 uA
XOKB  okl  en_r vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XOKP1 ok1  o4   okl  vrail sg13_hv_pmos w=1u l=0.5u
XOKP2 ok_r bad  ok1  vrail sg13_hv_pmos w=1u l=0.5u
XOKN1 ok_r o4   vss  vss   sg13_hv_nmos w=0.3u l=0.5u
XOKN2 ok_r bad  vss  vss   sg13_hv_nmos w=0.3u l=0.5u

* ---- boost window ----
* Each timer node (tb, q, t2, q2, tr, r1) carries a cmim of three times or more its drawn wiring, so
* the window, settle and ready times rest on capacitors that the kit's corners move, not on wiring.
* The window starts from enb_r, which falls up to 35 ns after en_r rises (fast, 1.8 V); a window
* started from en_r was over before the boost began.
XENP  ena  enb_r vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XENN  ena  enb_r vss  vss   sg13_hv_nmos w=0.3u l=0.5u
XTBP  tb   ena  vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XTBN  tb   vbn  tb1  vss   sg13_hv_nmos w=1.5u l=2u      ; 0.55 uA
XTBE  tb1  ena  vss  vss   sg13_hv_nmos w=1u l=0.5u
XCTB  tb   vss  cap_cmim w=6.4u l=6.4u                  ; 62 fF, three times tb's wiring
XQP   q    tb   vrail vrail sg13_hv_pmos w=1u l=0.5u
XCQ   q    vss  cap_cmim w=6.4u l=6.4u                  ; 62 fF, three times q's wiring
XQN   q    enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u
XBP1  bs1  q    vrail vrail sg13_hv_pmos w=1u l=0.5u      ; bst = NOR(q, enb_r)
XBP2  bst  enb_r bs1 vrail sg13_hv_pmos w=1u l=0.5u
XBN1  bst  q    vss  vss   sg13_hv_nmos w=0.3u l=0.5u
XBN2  bst  enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u

* ---- settle timer: q2 connects M1 about 70 ns after the window ----
XT2P  t2   q    vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XT2N  t2x  vbn  vss  vss   sg13_hv_nmos w=1.5u l=2u      ; 0.55 uA
XT2E  t2   q    t2x  vss   sg13_hv_nmos w=0.5u l=0.5u
XCT2  t2   vss  cap_cmim w=4.2u l=4.2u                  ; 27 fF
XQ2P  q2   t2   vrail vrail sg13_hv_pmos w=1u l=0.5u
XCQ2  q2   vss  cap_cmim w=6.4u l=6.4u                  ; 62 fF, three times q2's wiring
XQ2N  q2   enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u

* ---- ready timer ----
XTRP  tr   q2   vrail vrail sg13_hv_pmos w=0.3u l=0.5u
XTRN  tr1  vbn  vss  vss   sg13_hv_nmos w=2.5u l=2u      ; 0.9 uA
XTRE  tr   q2   tr1  vss   sg13_hv_nmos w=1u l=0.5u
XCTR  tr   vss  cap_cmim w=5.2u l=5.2u                  ; 41 fF, three times tr's wiring
XRP1  r1   tr   vrail vrail sg13_hv_pmos w=1u l=0.5u
XCR1  r1   vss  cap_cmim w=5.2u l=5.2u                  ; 41 fF, three times r1's wiring
XRN1  r1   enb_r vss vss   sg13_hv_nmos w=0.3u l=0.5u
XRI3P r2   r1   vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI3N r2   r1   vss  vss   sg13_hv_nmos w=0.3u l=0.5u
XRI4P rdy_r r2  vrail vrail sg13_hv_pmos w=0.6u l=0.5u
XRI4N rdy_r r2  vss  vss   sg13_hv_nmos w=0.3u l=0.5u

.ends daub_cmp
