DAUB static trip points of the 16 codes
* Static trip (DAUB architecture, section Benches; DR-10). Sixteen copies of the trip path side by side,
* one per code, each with its own V_fb falling at 2 mV/us from vth + 30 mV to vth - 30 mV (10-40 us);
* a seventeenth at code 5 falls at half that rate (10-70 us). The trip is V_fb where the comparator's
* output ok_r falls through vrail/2. ramp_lag_mv is the code-5 difference between the two rates: it must
* stay within 1 mV for the ramp to count as static. A DC sweep is not used: the operating point of the
* enable latch and the comparator's start-up logic does not converge in ngspice, which then falls back
* to a transient operating point at every step.
* Prints err_mv (worst |trip - (150 + 20k)|), min_step_mv, dnl_lsb, ramp_lag_mv, trip0_mv..trip15_mv.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/tripcore.spice
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vhi   hi    0 pwl(0 0 1u {vdd})
Vlo   lo    0 0
X0  vrail vdd lo lo lo lo ok0 vfb0 daub_triplane vhi=0.180 vlo=0.120
X1  vrail vdd hi lo lo lo ok1 vfb1 daub_triplane vhi=0.200 vlo=0.140
X2  vrail vdd lo hi lo lo ok2 vfb2 daub_triplane vhi=0.220 vlo=0.160
X3  vrail vdd hi hi lo lo ok3 vfb3 daub_triplane vhi=0.240 vlo=0.180
X4  vrail vdd lo lo hi lo ok4 vfb4 daub_triplane vhi=0.260 vlo=0.200
X5  vrail vdd hi lo hi lo ok5 vfb5 daub_triplane vhi=0.280 vlo=0.220
X6  vrail vdd lo hi hi lo ok6 vfb6 daub_triplane vhi=0.300 vlo=0.240
X7  vrail vdd hi hi hi lo ok7 vfb7 daub_triplane vhi=0.320 vlo=0.260
X8  vrail vdd lo lo lo hi ok8 vfb8 daub_triplane vhi=0.340 vlo=0.280
X9  vrail vdd hi lo lo hi ok9 vfb9 daub_triplane vhi=0.360 vlo=0.300
X10 vrail vdd lo hi lo hi ok10 vfb10 daub_triplane vhi=0.380 vlo=0.320
X11 vrail vdd hi hi lo hi ok11 vfb11 daub_triplane vhi=0.400 vlo=0.340
X12 vrail vdd lo lo hi hi ok12 vfb12 daub_triplane vhi=0.420 vlo=0.360
X13 vrail vdd hi lo hi hi ok13 vfb13 daub_triplane vhi=0.440 vlo=0.380
X14 vrail vdd lo hi hi hi ok14 vfb14 daub_triplane vhi=0.460 vlo=0.400
X15 vrail vdd hi hi hi hi ok15 vfb15 daub_triplane vhi=0.480 vlo=0.420
Xh  vrail vdd hi lo hi lo okh vfbh daub_triplane vhi=0.280 vlo=0.220 tend=70u
.option klu
.control
save v(vrail) v(ok0) v(vfb0) v(ok1) v(vfb1) v(ok2) v(vfb2) v(ok3) v(vfb3) v(ok4) v(vfb4) v(ok5) v(vfb5) v(ok6) v(vfb6) v(ok7) v(vfb7) v(ok8) v(vfb8) v(ok9) v(vfb9) v(ok10) v(vfb10) v(ok11) v(vfb11) v(ok12) v(vfb12) v(ok13) v(vfb13) v(ok14) v(vfb14) v(ok15) v(vfb15) v(okh) v(vfbh)
tran 10n 70u 0 100n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 70e-6*0.999
  echo "trip: the transient stopped at $&t_last s, before 70e-6 s"
  quit 1
end
let half = maximum(v(vrail))/2
set trips = ( )
let k = 0
while k < 16
  set kn = "$&k"
  let tk = -1
  meas tran tk find v(vfb{$kn}) when v(ok{$kn})=$&half fall=1 td=10u > /dev/null
  set trips = ( $trips $&tk )
  let k = k + 1
end
let th = -1
meas tran th find v(vfbh) when v(okh)=$&half fall=1 td=10u > /dev/null
* a measure that found no crossing leaves -1, which fails err_mv by a volt
compose tv values $trips
let ideal = 0.15 + 0.02*vector(16)
let err = maximum(abs(tv - ideal))*1000
let stp = tv[1,15] - tv[0,14]
let minstep = minimum(stp)*1000
let dnl = maximum(abs(stp - 0.02))/0.02
let lag = abs(tv[5] - th)*1000
echo "err_mv = $&err"
echo "min_step_mv = $&minstep"
echo "dnl_lsb = $&dnl"
echo "ramp_lag_mv = $&lag"
let k = 0
while k < 16
  let tmv = tv[k]*1000
  set kn = "$&k"
  echo "trip{$kn}_mv = $&tmv"
  let k = k + 1
end
.endc
.end
