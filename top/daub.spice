* ==========================================================================================
* daub.spice  one channel's compliance monitor with power-on reset
* ==========================================================================================
.subckt daub vrail vdd vdd_por vss vref vbn vfb atest en test code0 code1 code2 code3 flag por_n
* ---- power-on reset and its gating ----
Xpor    vdd_por vss por_n daub_por
Xg_en   en_i  en   por_n vdd vss sg13g2_and2_1   ; en_i = en . por_n
Xg_tst  tst_i test por_n vdd vss sg13g2_and2_1   ; tst_i = test . por_n
* ---- up-shifters ----
Xup_en  vrail vdd vss en_i  en_r  enb_r  daub_lsup
Xup_tst vrail vdd vss tst_i tst_r tstb_r daub_lsup
* ---- threshold ladder and comparator ----
Xlad    vref vss vdd en_i code0 code1 code2 code3 vth daub_ladder
Xcmp    vrail vss vfb vth vbn en_r enb_r ok_r rdy_r vref daub_cmp
* ---- down-shifters and deglitcher ----
* The down-shifters force ok and rdy low when vrail is absent, and rail-good forces ok_r low below the
* working range. daub_dg counts a low rdy after the start-up blank as a fail, so flag rises when the
* rail vanishes or droops while enabled.
Xls_ok  vrail vdd vss ok_r  ok  daub_ls
Xls_rdy vrail vdd vss rdy_r rdy daub_ls
Xdg     vdd vss ok rdy en_i flag daub_dg
* ---- production-test switch ----
Xtsw    vrail vss vfb atest tst_r tstb_r daub_tsw
* ---- estimated wire loads ----
* Routes are taken at about 0.1 fF/um of Metal2. The comparator and test switch sit beside the vfb
* pin, with the ladder and logic 50-100 um away.
cw_vfb   vfb   vss 8f     ; vfb pin to comparator source and test switch, ~60 um with the pin's pad wire
cw_vth   vth   vss 6f     ; ladder tap tree to the comparator's isolation switch, ~60 um
cw_okr   ok_r  vss 5f     ; comparator to down-shifter, ~50 um
cw_rdyr  rdy_r vss 5f
cw_ok    ok    vss 3f     ; down-shifter to deglitcher, ~30 um
cw_rdy   rdy   vss 3f
cw_enr   en_r  vss 8f     ; up-shifter to the comparator's enable gates, ~80 um
cw_enbr  enb_r vss 8f
cw_tstr  tst_r vss 5f     ; up-shifter to the test switch, ~50 um
cw_tstbr tstb_r vss 5f
cw_eni   en_i  vss 6f     ; glue to ladder switch, up-shifter and deglitcher, ~60 um
cw_tsti  tst_i vss 3f
cw_porn  por_n vss 4f
.ends daub
