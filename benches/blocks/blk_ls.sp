* ==========================================================================================
* blk_ls.sp  daub_ls block bench
* ==========================================================================================
Vpr pr 0 {vdd}                            ; {vdd} as a node, for the control section
Vpv pv 0 {vrail}                          ; {vrail} as a node
* ---- A: normal use ----
VddA vddA_s 0 pwl(0 0 1u {vdd})
VmdA vddA_s vddA 0                        ; ammeter: A's vdd current
VrA vrA_s 0 pwl(0 0 1u {vrail})
VmrA vrA_s vrA 0                          ; ammeter: A's rail current
VrdA vrdA 0 pwl(0 0 1u {vrail})           ; the input driver's own rail supply
* in_r high at 3-6 and 9-12 us, from an hv inverter standing in for the comparator's output stage
VinA ing 0 pwl(0 {vrail} 3u {vrail} 3.002u 0 6u 0 6.002u {vrail} 9u {vrail} 9.002u 0 12u 0 12.002u {vrail})
RinA ing ina 1k
XdrvP inrA ina vrdA vrdA sg13_hv_pmos w=1u l=0.45u
XdrvN inrA ina 0 0 sg13_hv_nmos w=0.5u l=0.45u
XA vrA vddA 0 inrA outA daub_ls
* load: a kit inverter, as the deglitcher's input
XlA ldA outA vddA 0 sg13g2_inv_1
* ---- B: rail absent ----
VddB vddB 0 pwl(0 0 1u {vdd})
XB 0 vddB 0 0 outB daub_ls
XlB ldB outB vddB 0 sg13g2_inv_1
* ---- C: rail up at 3 us, collapsing at 8 us ----
* in_r follows the rail through 1 kOhm, the worst case of an output stage whose state is not yet made.
VddC vddC 0 pwl(0 0 1u {vdd})
VrC vrC 0 pwl(0 0 3u 0 4u 3.3 8u 3.3 9u 0)
RinC vrC inrC 1k
XC vrC vddC 0 inrC outC daub_ls
XlC ldC outC vddC 0 sg13g2_inv_1
* ---- D: as C, in_r held low ----
VddD vddD 0 pwl(0 0 1u {vdd})
VrD vrD 0 pwl(0 0 3u 0 4u 3.3 8u 3.3 9u 0)
RinD inrD 0 1k
XD vrD vddD 0 inrD outD daub_ls
XlD ldD outD vddD 0 sg13g2_inv_1

.control
tran 0.5n 14u 0 2n
let vh = v(pr)[10]/2
let vrh = v(pv)[10]/2
* ---- A: delays ----
meas tran tinr when v(inrA)=$&vrh rise=1 from=8.9u to=9.5u > /dev/null
meas tran toutr when v(outA)=$&vh rise=1 from=8.9u to=9.5u > /dev/null
meas tran tinf when v(inrA)=$&vrh fall=1 from=11.9u to=12.5u > /dev/null
meas tran toutf when v(outA)=$&vh fall=1 from=11.9u to=12.5u > /dev/null
let tpd_rise_ns = (toutr - tinr)*1e9
let tpd_fall_ns = (toutf - tinf)*1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
* ---- A: static currents (positive = drawn from the supply) ----
meas tran iddh avg i(VmdA) from=5u to=5.9u > /dev/null
meas tran iddl avg i(VmdA) from=7u to=8.9u > /dev/null
meas tran irh avg i(VmrA) from=5u to=5.9u > /dev/null
meas tran irl avg i(VmrA) from=7u to=8.9u > /dev/null
let i_vdd_high_na = iddh*1e9
let i_vdd_low_na = iddl*1e9
let i_rail_high_na = irh*1e9
let i_rail_low_na = irl*1e9
echo "i_vdd_high_na = $&i_vdd_high_na"
echo "i_vdd_low_na = $&i_vdd_low_na"
echo "i_rail_high_na = $&i_rail_high_na"
echo "i_rail_low_na = $&i_rail_low_na"
* ---- B: rail absent ----
meas tran vob find v(outB) at=10u > /dev/null
let out_norail_mv = vob*1000
echo "out_norail_mv = $&out_norail_mv"
* ---- C, D: edges of out while the rail ramps up (2-6 us) and collapses (6-14 us) ----
let tt = time
let oc = v(outC)
let od = v(outD)
let rc = v(vrC)
let n = length(tt)
let i = 1
let edges_up = 0
let edges_dn = 0
let von = -1
let voff = -1
let peak_d = 0
while i < n
  if tt[i] > 2u
    let a = oc[i-1] - vh
    let b = oc[i] - vh
    if a*b < 0
      if tt[i] < 6u
        let edges_up = edges_up + 1
        let von = rc[i]
      else
        let edges_dn = edges_dn + 1
        let voff = rc[i]
      end
    end
    if od[i] > peak_d
      let peak_d = od[i]
    end
  end
  let i = i + 1
end
* one rise on the way up and one fall on the way down, anything more is a glitch
let glitches = abs(edges_up - 1) + abs(edges_dn - 1)
echo "ramp_glitches = $&glitches"
if von > 0
  echo "rise_at_vrail_v = $&von"
end
if voff > 0
  echo "fall_at_vrail_v = $&voff"
end
let out_peak_inlow_mv = peak_d*1000
echo "out_peak_inlow_mv = $&out_peak_inlow_mv"
.endc
.end
