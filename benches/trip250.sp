* ==========================================================================================
* trip250.sp  static trip point at code 5, for mismatch samples
* ==========================================================================================
* V_fb falls at 2 mV/us, the rate that the trip bench shows static, from 280 to 220 mV.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/tripcore.spice

* ---- supplies and the lane at code 5 ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vhi   hi    0 pwl(0 0 1u {vdd})
Vlo   lo    0 0
X5    vrail vdd hi lo hi lo ok5 vfb5 daub_triplane vhi=0.280 vlo=0.220

* trtol 1 and KLU, as in the trip bench: without KLU some samples stopped at the decision ("timestep
* too small" on V_fb); the static trip is the same to 0.1 mV either way.
.options trtol=1
.option klu

.control
save v(vrail) v(ok5) v(vfb5)
tran 10n 40u 0 100n
let t_last = time[length(time)-1]
if t_last < 40e-6*0.999
  echo "trip250: the transient stopped at $&t_last s, before 40e-6 s"
  quit 1
end
let half = maximum(v(vrail))/2
let t5 = -1
meas tran t5 find v(vfb5) when v(ok5)=$&half fall=1 td=10u > /dev/null
if t5 < 0
  echo "trip250: no trip found"
  quit 1
end
let tmv = t5*1000
let emv = tmv - 250
echo "trip_mv = $&tmv"
echo "err_mv = $&emv"
.endc
.end
