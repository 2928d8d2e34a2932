* ==========================================================================================
* chain.spice  comparator chain with its enable, bench part
* ==========================================================================================
* en to the comparator through its up-shifter, and ok and rdy back through the down-shifters, as in
* the top level, with the chip's bias and reference. The POR, the glue gates and the deglitcher are
* left out, so the chain's own delays can be told from the deglitcher's.
.subckt daub_chain vrail vdd en vfb code0 code1 code2 code3 ok rdy
Xvbn  vbn  0 daub_vbn_master
Xvref vref 0 daub_vref_src
Xup   vrail vdd 0 en en_r enb_r daub_lsup
Xlad  vref 0 vdd en code0 code1 code2 code3 vth daub_ladder
Xcmp  vrail 0 vfb vth vbn en_r enb_r ok_r rdy_r vref daub_cmp
Xlso  vrail vdd 0 ok_r ok daub_ls
Xlsr  vrail vdd 0 rdy_r rdy daub_ls
* wire loads as at the top level
cw_vth  vth   0 6f
cw_okr  ok_r  0 5f
cw_rdyr rdy_r 0 5f
cw_ok   ok    0 3f
cw_rdy  rdy   0 3f
cw_enr  en_r  0 8f
cw_enbr enb_r 0 8f
.ends daub_chain
