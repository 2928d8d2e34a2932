* ==========================================================================================
* blk_lsup.sp  daub_lsup block bench
* ==========================================================================================
Vpr pr 0 {vdd}                            ; {vdd} as a node, for the control section
Vpv pv 0 {vrail}                          ; {vrail} as a node
* ---- A: normal use, rail before vdd ----
VrA vrA_s 0 pwl(0 0 1u {vrail})
VmrA vrA_s vrA 0                          ; ammeter: A's rail current
VddA vddA_s 0 pwl(0 0 2u 0 3u {vdd})
VmdA vddA_s vddA 0                        ; ammeter: A's vdd current
VdrA vdrA 0 pwl(0 0 2u 0 3u {vdd})        ; the input driver's own supply
* in high at 6-12 and 18-24 us, through two kit inverters
VinA ing 0 pwl(0 0 6u 0 6.002u {vdd} 12u {vdd} 12.002u 0 18u 0 18.002u {vdd} 24u {vdd} 24.002u 0)
RinA ing ina 1k
XdA1 inb_a ina vdrA 0 sg13g2_inv_1
XdA2 inA inb_a vdrA 0 sg13g2_inv_1
XA vrA vddA 0 inA outA outbA daub_lsup
* Each output drives about 20 fF of hv gates, as the comparator's enable gates and the test switch do.
XlA1 0 outA 0 0 sg13_hv_nmos w=2u l=1u
XlA2 vrA outA vrA vrA sg13_hv_pmos w=2u l=1u
XlA3 0 outbA 0 0 sg13_hv_nmos w=2u l=1u
XlA4 vrA outbA vrA vrA sg13_hv_pmos w=2u l=1u
* ---- B: vdd = 0, rail at {vrail} (B1) and 3.3 V (B2) ----
VrB1 vrB1_s 0 {vrail}
VmB1 vrB1_s vrB1 0
XB1 vrB1 0 0 0 outB1 outbB1 daub_lsup
XlB1a 0 outB1 0 0 sg13_hv_nmos w=2u l=1u
XlB1b vrB1 outB1 vrB1 vrB1 sg13_hv_pmos w=2u l=1u
XlB1c 0 outbB1 0 0 sg13_hv_nmos w=2u l=1u
XlB1d vrB1 outbB1 vrB1 vrB1 sg13_hv_pmos w=2u l=1u
VrB2 vrB2_s 0 3.3
VmB2 vrB2_s vrB2 0
XB2 vrB2 0 0 0 outB2 outbB2 daub_lsup
XlB2a 0 outB2 0 0 sg13_hv_nmos w=2u l=1u
XlB2b vrB2 outB2 vrB2 vrB2 sg13_hv_pmos w=2u l=1u
XlB2c 0 outbB2 0 0 sg13_hv_nmos w=2u l=1u
XlB2d vrB2 outbB2 vrB2 vrB2 sg13_hv_pmos w=2u l=1u
* ---- C: vdd = 0.7 V, in low, rail 3.3 V ----
* in is low, as the POR holds it in a brown-out.
VrC vrC_s 0 3.3
VmC vrC_s vrC 0
VddC vddC 0 0.7
RinC ingC 0 1k
XdC1 inb_c ingC vddC 0 sg13g2_inv_1
XdC2 inC inb_c vddC 0 sg13g2_inv_1
XC vrC vddC 0 inC outC outbC daub_lsup
XlCa 0 outC 0 0 sg13_hv_nmos w=2u l=1u
XlCb vrC outC vrC vrC sg13_hv_pmos w=2u l=1u
XlCc 0 outbC 0 0 sg13_hv_nmos w=2u l=1u
XlCd vrC outbC vrC vrC sg13_hv_pmos w=2u l=1u
* The latches of B and C start on (qa low, qb and out_r at the rail), and each vdd-missing detector
* starts as vdd left it (d at vss, e at the rail).
.ic v(xB1.qa)=0 v(xB1.qb)={vrail} v(outB1)={vrail} v(outbB1)=0 v(xB1.d)=0 v(xB1.e)={vrail}
.ic v(xB2.qa)=0 v(xB2.qb)=3.3 v(outB2)=3.3 v(outbB2)=0 v(xB2.d)=0 v(xB2.e)=3.3
.ic v(xC.qa)=0 v(xC.qb)=3.3 v(outC)=3.3 v(outbC)=0 v(xC.d)=0 v(xC.e)=3.3

.control
tran 1n 80u 0 10n
let vh = v(pr)[10]/2
let vrh = v(pv)[10]/2
* ---- A: out_r while the supplies come up (in low) ----
meas tran pk max v(outA) from=0 to=5.9u > /dev/null
let outr_pwrup_peak_mv = pk*1000
echo "outr_pwrup_peak_mv = $&outr_pwrup_peak_mv"
* ---- A: delays ----
meas tran tinr when v(inA)=$&vh rise=1 from=17.9u to=18.5u > /dev/null
meas tran tor when v(outA)=$&vrh rise=1 from=17.9u to=18.5u > /dev/null
meas tran tobf when v(outbA)=$&vrh fall=1 from=17.9u to=18.5u > /dev/null
meas tran tinf when v(inA)=$&vh fall=1 from=23.9u to=24.5u > /dev/null
meas tran tof when v(outA)=$&vrh fall=1 from=23.9u to=24.5u > /dev/null
meas tran tobr when v(outbA)=$&vrh rise=1 from=23.9u to=24.5u > /dev/null
let tpd_on_ns = (tor - tinr)*1e9
let tpd_onb_ns = (tobf - tinr)*1e9
let tpd_off_ns = (tof - tinf)*1e9
let tpd_offb_ns = (tobr - tinf)*1e9
echo "tpd_on_ns = $&tpd_on_ns"
echo "tpd_onb_ns = $&tpd_onb_ns"
echo "tpd_off_ns = $&tpd_off_ns"
echo "tpd_offb_ns = $&tpd_offb_ns"
* ---- A: static currents (positive = drawn from the supply) ----
meas tran irn avg i(VmrA) from=9u to=11.9u > /dev/null
meas tran irf avg i(VmrA) from=14u to=17.9u > /dev/null
meas tran idn avg i(VmdA) from=9u to=11.9u > /dev/null
meas tran idf avg i(VmdA) from=14u to=17.9u > /dev/null
let i_rail_on_na = irn*1e9
let i_rail_off_na = irf*1e9
let i_vdd_on_na = idn*1e9
let i_vdd_off_na = idf*1e9
echo "i_rail_on_na = $&i_rail_on_na"
echo "i_rail_off_na = $&i_rail_off_na"
echo "i_vdd_on_na = $&i_vdd_on_na"
echo "i_vdd_off_na = $&i_vdd_off_na"
* ---- B, C: forced "on" at t = 0, vdd absent or browned out ----
meas tran tb1 when v(outB1)=$&vrh fall=1 > /dev/null
meas tran tb2 when v(outB2)=1.65 fall=1 > /dev/null
meas tran tc when v(outC)=1.65 fall=1 > /dev/null
meas tran ob1 find v(outB1) at=80u > /dev/null
meas tran obb1 find v(outbB1) at=80u > /dev/null
meas tran ob2 find v(outB2) at=80u > /dev/null
meas tran obb2 find v(outbB2) at=80u > /dev/null
meas tran oc find v(outC) at=80u > /dev/null
meas tran obc find v(outbC) at=80u > /dev/null
meas tran ib1 avg i(VmB1) from=75u to=80u > /dev/null
meas tran ib2 avg i(VmB2) from=75u to=80u > /dev/null
meas tran ic avg i(VmC) from=75u to=80u > /dev/null
let vdd0_off_us = tb1*1e6
let vdd0_r33_off_us = tb2*1e6
let bo07_off_us = tc*1e6
let vdd0_outr_mv = ob1*1000
let vdd0_outbr_v = obb1
let vdd0_r33_outr_mv = ob2*1000
let vdd0_r33_outbr_v = obb2
let bo07_outr_mv = oc*1000
let bo07_outbr_v = obc
let vdd0_i_rail_na = ib1*1e9
let vdd0_r33_i_rail_na = ib2*1e9
let bo07_i_rail_na = ic*1e9
echo "vdd0_off_us = $&vdd0_off_us"
echo "vdd0_outr_mv = $&vdd0_outr_mv"
echo "vdd0_outbr_v = $&vdd0_outbr_v"
echo "vdd0_i_rail_na = $&vdd0_i_rail_na"
echo "vdd0_r33_off_us = $&vdd0_r33_off_us"
echo "vdd0_r33_outr_mv = $&vdd0_r33_outr_mv"
echo "vdd0_r33_outbr_v = $&vdd0_r33_outbr_v"
echo "vdd0_r33_i_rail_na = $&vdd0_r33_i_rail_na"
echo "bo07_off_us = $&bo07_off_us"
echo "bo07_outr_mv = $&bo07_outr_mv"
echo "bo07_outbr_v = $&bo07_outbr_v"
echo "bo07_i_rail_na = $&bo07_i_rail_na"
.endc
.end
