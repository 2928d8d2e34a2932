* ==========================================================================================
* supplies.sp  supplies in any order, brown-out and rail collapse
* ==========================================================================================
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
* ---- supplies, one monitor at code 5 ----
*   phase  time (us)  events
*   1      0-20       rail first, vdd absent
*   2      20-30      vdd up, en at 22 us
*   3      30-50      rail down to 1.5 V from 31 to 40 us
*   4      50-65      rail and V_fb collapsed to 0 from 51 to 58 us
*   5      65-80      test at 65 us, vdd and the logic pins lost at 70 us
*   6      80-100     vdd back, brown-out to 0.7 V at 90 us
*   7      100-110    vdd back
.param vb=0.7
Vrail vrail 0 pwl(0 0 1u {vrail} 30u {vrail} 31u 1.5 40u 1.5 41u {vrail} 50u {vrail} 51u 0 58u 0 59u {vrail})
Vdd   vdd   0 pwl(0 0 20u 0 21u {vdd} 70u {vdd} 71u 0 80u 0 81u {vdd} 90u {vdd} 91u {vb} 100u {vb} 101u {vdd})
Vpor  vdd_por vdd 0
* logic pins follow vdd where they are high, as they share its 1.2 V domain
Ven   en_s  0 pwl(0 0 22u 0 22.005u {vdd} 70u {vdd} 71u 0 80u 0 81u {vdd} 90u {vdd} 91u {vb} 100u {vb} 101u {vdd})
Vtst  tst_s 0 pwl(0 0 65u 0 65.005u {vdd} 70u {vdd} 71u 0 80u 0 81u {vdd} 90u {vdd} 91u {vb} 100u {vb} 101u {vdd})
Vhi   hi_s  0 pwl(0 0 20u 0 21u {vdd} 70u {vdd} 71u 0 80u 0 81u {vdd} 90u {vdd} 91u {vb} 100u {vb} 101u {vdd})
Vlo   lo_s  0 0
* V_fb healthy at 0.8 V, falling with the rail in phase 4
Vfbs  fbs 0 pwl(0 0 1u 0.8 50u 0.8 50.6u 0 58.4u 0 59u 0.8)
Rfb   fbs vfb 10k
Xm    vrail vdd vdd_por vfb atest en_s tst_s hi_s lo_s hi_s lo_s flag porn daub_fix
Rat   atest 0 10Meg
* No KLU: with it ngspice stopped at slow ("timestep too small" in a glue gate as vdd returned from
* the brown-out).
* trtol 1, as in the trip, step and enable decks: without it the slow run stopped at 22 us
* ("timestep too small" on V_fb) once the comparator's series switches were widened.
.options trtol=1
.control
save v(vrail) v(vdd) v(flag) v(xm.xd.en_r) v(xm.xd.tst_r) v(xm.xd.vth) i(vrail)
tran 2n 110u 0 20n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 110e-6*0.999
  echo "supplies: the transient stopped at $&t_last s, before 110e-6 s"
  quit 1
end
meas tran irl1 avg i(vrail) from=10u to=20u > /dev/null
meas tran irl5 avg i(vrail) from=75u to=80u > /dev/null
let vr = maximum(v(vrail))
let vd = maximum(v(vdd))
let fl = v(flag)
let enr = v(xm.xd.en_r)
let tsr = v(xm.xd.tst_r)
let over = v(xm.xd.vth) - v(vdd)
* ---- checks, by phase ----
let errors = 0
let collapse = 0
* phase 1
let w = (time gt 2u) * (time lt 20u)
if maximum(enr*w) > 0.3*vr
  echo "supplies: en_r high with vdd absent (phase 1)"
  let errors = errors + 1
end
if maximum(tsr*w) > 0.3*vr
  echo "supplies: tst_r high with vdd absent (phase 1)"
  let errors = errors + 1
end
if -irl1 > 100e-9
  echo "supplies: rail current above 100 nA with vdd absent (phase 1)"
  let errors = errors + 1
end
let w = (time gt 2u) * (time lt 20u)
let ov1 = maximum(over*w - (1-w))
* phase 2
let w = (time gt 26u) * (time lt 30u)
if maximum(fl*w) > vd/2
  echo "supplies: flag high with V_fb healthy (phase 2)"
  let errors = errors + 1
end
* phase 3
let w = (time gt 32u) * (time lt 40u)
if minimum(fl*w + (1-w)*vd) < vd/2
  echo "supplies: flag low with vrail at 1.5 V (phase 3)"
  let errors = errors + 1
end
let w = (time gt 44u) * (time lt 50u)
if maximum(fl*w) > vd/2
  echo "supplies: flag high after vrail returned (phase 3)"
  let errors = errors + 1
end
* phase 4
let w = (time gt 52u) * (time lt 58u)
if minimum(fl*w + (1-w)*vd) < vd/2
  echo "supplies: flag low with vrail collapsed to 0 (phase 4)"
  let errors = errors + 1
  let collapse = collapse + 1
end
let w = (time gt 62u) * (time lt 65u)
if maximum(fl*w) > vd/2
  echo "supplies: flag high after vrail returned (phase 4)"
  let errors = errors + 1
  let collapse = collapse + 1
end
* phase 5
let w = (time gt 67.9u) * (time lt 68.1u)
if minimum(tsr*w + (1-w)*vr) < 0.7*vr
  echo "supplies: tst_r not high with test set (phase 5, bench sanity)"
  let errors = errors + 1
end
let w = (time gt 72u) * (time lt 80u)
if maximum(enr*w) > 0.3*vr
  echo "supplies: en_r high after vdd collapsed (phase 5)"
  let errors = errors + 1
end
if maximum(tsr*w) > 0.3*vr
  echo "supplies: tst_r high after vdd collapsed (phase 5)"
  let errors = errors + 1
end
let ov5 = maximum(over*w - (1-w))
if -irl5 > 100e-9
  echo "supplies: rail current above 100 nA after vdd collapsed (phase 5)"
  let errors = errors + 1
end
* phase 6
let w = (time gt 86u) * (time lt 90u)
if maximum(fl*w) > vd/2
  echo "supplies: flag high after vdd returned (phase 6)"
  let errors = errors + 1
end
let w = (time gt 92u) * (time lt 100u)
if maximum(enr*w) > 0.3*vr
  echo "supplies: en_r high in brown-out (phase 6)"
  let errors = errors + 1
end
if maximum(tsr*w) > 0.3*vr
  echo "supplies: tst_r high in brown-out (phase 6)"
  let errors = errors + 1
end
let ov6 = maximum(over*w - (1-w))
* phase 7
let w = (time gt 106u) * (time lt 110u)
if maximum(fl*w) > vd/2
  echo "supplies: flag high after brown-out ended (phase 7)"
  let errors = errors + 1
end
* ---- vth above vdd while vdd is low or absent ----
compose ovs values $&ov1 $&ov5 $&ov6
let ovmv = maximum(ovs)*1000
if ovmv >= 100
  echo "supplies: vth more than 100 mV above vdd"
  let errors = errors + 1
end
echo "errors = $&errors"
echo "collapse_errors = $&collapse"
echo "vth_over_mv = $&ovmv"
.endc
.end
