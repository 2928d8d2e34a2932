* ==========================================================================================
* blk_ladder.sp  threshold ladder with the comparator on its tap
* ==========================================================================================
* The tap carries daub_cmp itself, enabled through its own up-shifter, so the reference branch, the
* clamp twin and the enable boost load it as they do in the chip.
.include benches/parts/vref.spice
.include benches/parts/vbn.spice

* ---- supplies ----
* vdd collapses to 0 at 42 us and browns out to 0.7 V at 48.5 us; the code drivers and the up-shifter
* share it (as in the chip) but draw through their own source, so i_vdd_na is the ladder's alone
Vdd   vdd_s 0 pwl(0 0 1u {vdd} 42u {vdd} 42.1u 0 46u 0 46.5u {vdd} 48.5u {vdd} 48.6u 0.7)
Vmdd  vdd_s vdd 0
Vdrv  vdrv  0 pwl(0 0 1u {vdd} 42u {vdd} 42.1u 0 46u 0 46.5u {vdd} 48.5u {vdd} 48.6u 0.7)
Vrl   vrl   0 pwl(0 0 1u {vrail})
Xref  vref_s 0 daub_vref_src
Vmref vref_s vref 0
Xvbn  vbn   0 daub_vbn_master
Vpr   pr    0 {vdd}

* ---- enable ----
Ven en_g 0 pwl(0 0 1.5u 0 1.502u {vdd} 21u {vdd} 21.002u 0 40.5u 0 40.502u {vdd} 42u {vdd} 42.002u 0
+ 47u 0 47.002u {vdd} 48.5u {vdd} 48.502u 0)
Ren en_g en_a 1k
Xen1 en_b en_a vdrv 0 sg13g2_inv_1
Xen2 en en_b vdrv 0 sg13g2_inv_1

* ---- code bits ----
* code k in the slot from 2+k to 3+k us, 0 at 18 us, 15 at 19 us, 0 at 21 us and 15 from 40 us
Vc0 c0_g 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0
+ 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0
+ 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0
+ 15u 0 15.002u {vdd} 16u {vdd} 16.002u 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0
+ 19u 0 19.002u {vdd} 21u {vdd} 21.002u 0 40u 0 40.002u {vdd})
Vc1 c1_g 0 pwl(0 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0
+ 12u 0 12.002u {vdd} 14u {vdd} 14.002u 0 16u 0 16.002u {vdd} 18u {vdd} 18.002u 0
+ 19u 0 19.002u {vdd} 21u {vdd} 21.002u 0 40u 0 40.002u {vdd})
Vc2 c2_g 0 pwl(0 0 6u 0 6.002u {vdd} 10u {vdd} 10.002u 0 14u 0 14.002u {vdd} 18u {vdd} 18.002u 0
+ 19u 0 19.002u {vdd} 21u {vdd} 21.002u 0 40u 0 40.002u {vdd})
Vc3 c3_g 0 pwl(0 0 10u 0 10.002u {vdd} 18u {vdd} 18.002u 0
+ 19u 0 19.002u {vdd} 21u {vdd} 21.002u 0 40u 0 40.002u {vdd})
Rc0 c0_g c0_a 1k
Rc1 c1_g c1_a 1k
Rc2 c2_g c2_a 1k
Rc3 c3_g c3_a 1k
Xd0a c0_b c0_a vdrv 0 sg13g2_inv_1
Xd0b code0 c0_b vdrv 0 sg13g2_inv_1
Xd1a c1_b c1_a vdrv 0 sg13g2_inv_1
Xd1b code1 c1_b vdrv 0 sg13g2_inv_1
Xd2a c2_b c2_a vdrv 0 sg13g2_inv_1
Xd2b code2 c2_b vdrv 0 sg13g2_inv_1
Xd3a c3_b c3_a vdrv 0 sg13g2_inv_1
Xd3b code3 c3_b vdrv 0 sg13g2_inv_1

* ---- ladder under test ----
XDUT vref 0 vdd en code0 code1 code2 code3 vth daub_ladder
cw_vth vth 0 6f

* ---- comparator on the tap ----
* V_fb 30 mV under the programmed level in each slot: the comparator has decided "fail", so its clamp
* is off and the tap carries the reference branch and the clamp twin, the load at a decision. From 20 us
* V_fb is at the rail, where the clamp adds the whole of M1's load current (tap15_rail_mv).
Vfb   vfb_s 0 pwl(0 0 1u 0.120
+ 3u 0.120 3.002u 0.140 4u 0.140 4.002u 0.160 5u 0.160 5.002u 0.180 6u 0.180 6.002u 0.200
+ 7u 0.200 7.002u 0.220 8u 0.220 8.002u 0.240 9u 0.240 9.002u 0.260 10u 0.260 10.002u 0.280
+ 11u 0.280 11.002u 0.300 12u 0.300 12.002u 0.320 13u 0.320 13.002u 0.340 14u 0.340 14.002u 0.360
+ 15u 0.360 15.002u 0.380 16u 0.380 16.002u 0.400 17u 0.400 17.002u 0.420 18u 0.420 18.002u 0.120
+ 19u 0.120 19.002u 0.420 20u 0.420 20.002u {vrail})
Rfb   vfb_s vfb 10k
Cfb   vfb   0 100f
Xup   vrl vdrv 0 en en_r enb_r daub_lsup
Vmth  vth vthc 0
Xcmp  vrl 0 vfb vthc vbn en_r enb_r ok_r rdy_r vref_s daub_cmp
cw_enr  en_r  0 8f
cw_enbr enb_r 0 8f
Cok   ok_r  0 8f
Crdy  rdy_r 0 8f

.control
save v(pr) v(en) v(code3) v(vth) i(Vmref) i(Vmdd) i(Vmth)
tran 2n 52u 0 5n
let t_last = time[length(time)-1]
if t_last < 52e-6*0.999
  echo "blk_ladder: the transient stopped at $&t_last s, before 52e-6 s"
  quit 1
end
let vh = v(pr)[10]/2

* ---- taps at the end of each code slot ----
let taps = vector(16)
let k = 0
while k < 16
  let tk = 2.95e-6 + k*1e-6
  meas tran vk find v(vth) at=$&tk > /dev/null
  let taps[k] = vk
  let k = k + 1
end
let ideal = 0.15 + 0.02*vector(16)
let max_err_mv = maximum(abs(taps - ideal))*1000
let k = 0
while k < 16
  let tmv = taps[k]*1000
  set kn = "$&k"
  echo "tap{$kn}_mv = $&tmv"
  let k = k + 1
end
echo "max_err_mv = $&max_err_mv"

* ---- currents: enabled at code 5, disabled at 38-40 us ----
meas tran ien avg i(Vmref) from=7.5u to=7.95u > /dev/null
meas tran itap avg i(Vmth) from=7.5u to=7.95u > /dev/null
meas tran itapr avg i(Vmth) from=20.5u to=20.95u > /dev/null
meas tran iref_off avg i(Vmref) from=38u to=40u > /dev/null
meas tran idd_off avg i(Vmdd) from=38u to=40u > /dev/null
let i_vref_ua = ien*1e6
let i_tap_na = itap*1e9
let i_tap_rail_na = itapr*1e9
let i_vref_na = iref_off*1e9
let i_vdd_na = idd_off*1e9
echo "i_vref_ua = $&i_vref_ua"
echo "i_tap_na = $&i_tap_na"
echo "i_tap_rail_na = $&i_tap_rail_na"
echo "i_vref_na = $&i_vref_na"
echo "i_vdd_na = $&i_vdd_na"

* ---- code 15 with V_fb at the rail ----
meas tran v15r find v(vth) at=20.95u > /dev/null
let tap15_rail_mv = v15r*1000
echo "tap15_rail_mv = $&tap15_rail_mv"

* ---- settling to 1 mV ----
* Each time is from the driving edge's 50 % crossing to the last point more than 1 mV away from the
* value at the end of its slot: enable at 1.5 us (code 0), code 15 -> 0 at 18 us and 0 -> 15 at 19 us.
let ten = -1
let tdn = -1
let tup = -1
meas tran ten when v(en)=$&vh rise=1 from=1.4u to=1.9u > /dev/null
meas tran tdn when v(code3)=$&vh fall=1 from=17.9u to=18.5u > /dev/null
meas tran tup when v(code3)=$&vh rise=1 from=18.9u to=19.5u > /dev/null
meas tran vfen find v(vth) at=2.95u > /dev/null
meas tran vfdn find v(vth) at=18.98u > /dev/null
meas tran vfup find v(vth) at=19.98u > /dev/null
if ten < 0 or tdn < 0 or tup < 0
  echo "blk_ladder: an enable or code edge was not found"
  quit 1
end
let tt = time
let vv = v(vth)
let n = length(tt)
let lasten = ten
let lastdn = tdn
let lastup = tup
let i = 0
while tt[i] < ten
  let i = i + 1
end
while i < n
  if tt[i] > 19.98u
    break
  end
  if tt[i] < 2.95u
    if abs(vv[i] - vfen) > 1m
      let lasten = tt[i]
    end
  end
  if tt[i] > tdn and tt[i] < 18.98u
    if abs(vv[i] - vfdn) > 1m
      let lastdn = tt[i]
    end
  end
  if tt[i] > tup
    if abs(vv[i] - vfup) > 1m
      let lastup = tt[i]
    end
  end
  let i = i + 1
end
let settle_en_ns = (lasten - ten)*1e9
let settle_15to0_ns = (lastdn - tdn)*1e9
let settle_0to15_ns = (lastup - tup)*1e9
echo "settle_en_ns = $&settle_en_ns"
echo "settle_15to0_ns = $&settle_15to0_ns"
echo "settle_0to15_ns = $&settle_0to15_ns"

* ---- vdd absent (0 V) and browned out (0.7 V), en low, vref up ----
meas tran vth_off find v(vth) at=45.9u > /dev/null
meas tran vth_bo find v(vth) at=51.9u > /dev/null
let vth_vddoff_mv = vth_off*1000
let vth_brown_mv = vth_bo*1000
echo "vth_vddoff_mv = $&vth_vddoff_mv"
echo "vth_brown_mv = $&vth_brown_mv"
.endc
.end
