* ==========================================================================================
* cross.sp  power over 1 us windows with V_fb at the trip point
* ==========================================================================================
* The holds sit 1 or 2 mV past the code-5 trips that the first run finds on a 2 mV/us fall and rise,
* so that every hold makes the comparator decide slowly, inside the windows that are averaged.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice

.param vfall=0.25           ; falling trip found by the first run (V)
.param vrise=0.25           ; rising trip found by the first run (V)
.param run2=0               ; 1: holds around the trips

* ---- supplies and logic ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por 0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vlo   lo_s  0 0
Vhi   hi_s  0 pwl(0 0 1u {vdd})
Ven   en_s  0 pwl(0 0 2u 0 2.005u {vdd})

* ---- V_fb through the sink node's 10 kOhm ----
* run 1: 270 mV from 4 us, down to 230 mV at 2 mV/us from 8 us, back up from 28 us to 48 us
* run 2: rising trip + 4 mV to 28 us, then holds of 8 us at fall - 1, rise + 1, fall - 2, rise + 2,
* fall - 1 and rise + 1 mV
.param h0={0.270*(1-run2)+(vrise+0.004)*run2}
.param hr={0.230*(1-run2)+(vrise+0.004)*run2}
.param h1={0.230*(1-run2)+(vfall-0.001)*run2}
.param g1={0.246*(1-run2)+(vfall-0.001)*run2}
.param h2={0.246*(1-run2)+(vrise+0.001)*run2}
.param g2={0.262*(1-run2)+(vrise+0.001)*run2}
.param h3={0.262*(1-run2)+(vfall-0.002)*run2}
.param g3={0.278*(1-run2)+(vfall-0.002)*run2}
.param h4={vrise+0.002}
.param h5={vfall-0.001}
.param h6={vrise+0.001}
Vfbs  fbs 0 pwl(0 0 1u {vrail} 4u {vrail} 4.01u {h0} 8u {h0} 28u {hr} 28.01u {h1} 36u {g1}
+ 36.01u {h2} 44u {g2} 44.01u {h3} 52u {g3} 52.01u {h4} 60u {h4} 60.01u {h5} 68u {h5}
+ 68.01u {h6} 76u {h6})
Rfb   fbs vfb 10k

Xd    vrail vdd vdd_por vfb atest en_s lo_s hi_s lo_s hi_s lo_s flag porn daub_fix
Rat   atest 0 10Meg

* power into DAUB from every pin (the vref source's current flows out of the 0.6 V reference)
Bp    pw 0 V = -(v(vrail)*i(vrail) + v(vdd)*i(vdd) + v(vdd_por)*i(vpor) + 0.6*i(v.xd.xvref.vref) + v(vfb)*i(vfbs))

.control
save v(vfb) v(xd.xd.ok_r) v(vrail) v(pw)

* ---- run 1: the trip point ----
tran 5n 48u 0 20n
let t_last = time[length(time)-1]
if t_last < 48e-6*0.999
  echo "cross: the first transient stopped at $&t_last s, before 48e-6 s"
  quit 1
end
let half = v(vrail)[length(v(vrail))-1]/2
let vf = -1
let vr = -1
meas tran vf find v(vfb) when v(xd.xd.ok_r)=$&half fall=1 td=8u > /dev/null
meas tran vr find v(vfb) when v(xd.xd.ok_r)=$&half rise=1 td=28u > /dev/null
if vf < 0
  echo "cross: no trip on the falling ramp"
  quit 1
end
if vr < 0
  echo "cross: no trip on the rising ramp"
  quit 1
end
alterparam vfall = $&vf
alterparam vrise = $&vr
alterparam run2 = 1
let mvf = vf*1000
let mvh = (vr-vf)*1000
set fall_mv = "$&mvf"
set hyst_mv = "$&mvh"
reset

* ---- run 2: holds around the trip ----
tran 5n 76u 0 20n
let t_last = time[length(time)-1]
if t_last < 76e-6*0.999
  echo "cross: the second transient stopped at $&t_last s, before 76e-6 s"
  quit 1
end

* every hold must end on the right side: fail below the trip, OK above
let half = v(vrail)[length(v(vrail))-1]/2
let wrong = 0
compose tends values 35.9e-6 43.9e-6 51.9e-6 59.9e-6 67.9e-6 75.9e-6
compose want values 0 1 0 1 0 1
let i = 0
while i < 6
  let te = tends[i]
  let lvl = -1
  meas tran lvl find v(xd.xd.ok_r) at=$&te > /dev/null
  let ok = lvl gt half
  if ok ne want[i]
    let wrong = wrong + 1
  end
  let i = i + 1
end
if wrong > 0
  echo "cross: $&wrong hold(s) ended on the wrong side of the trip"
  quit 1
end

* worst 1 us window from 28 us on, on a 5 ns grid
linearize v(pw)
let e = integ(v(pw))
let n = length(e)
let dt = time[1]-time[0]
let k = floor(1e-6/dt+0.5)
let a0 = floor(28e-6/dt+0.5)
let a1 = n-1-k
let b0 = a0+k
let b1 = n-1
let w = e[$&b0,$&b1] - e[$&a0,$&a1]
let pmax = maximum(w)/(k*dt)*1e6
let pavg = (e[n-1]-e[a0])/((n-1-a0)*dt)*1e6
echo "trip_mv = $fall_mv"
echo "hyst_mv = $hyst_mv"
echo "p_cross_uw = $&pmax"
echo "p_hold_uw = $&pavg"
.endc
.end
