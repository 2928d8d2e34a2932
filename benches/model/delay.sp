* ==========================================================================================
* delay.sp  comparator chain's delays, ready time and V_fb current
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner, the cells and the parameters
* b0..b3 (code bits), trip (that code's trip from chain_trip.sp) and rail2 (a second rail level)
* ahead of this.
*   time (us)   event
*   0-4.5       V_fb at the rail, disabled; en rises at 2
*   4.5, 6      fall to trip - 50 mV, rise back to the rail
*   7.5         V_fb at trip + 50 mV
*   8, 13, 18   V_fb at trip + od, od = 50, 20, 10 mV
*   +1          fall: to trip - od
*   +3          rise: back to trip + od
*   23          V_fb at the rail
*   24-25       the rail, and V_fb with it, move to rail2
*   26, 27.5    fall to trip - 50 mV and rise back to the rail, at rail2
* The first fall from the rail follows an enable with V_fb at the rail, as on the chip between
* pulses: a fall after 1 us at the rail, from a settled comparator, was 75 ns faster (fast).
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/chain.spice

* ---- supplies, enable and code ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail} 24u {vrail} 25u {rail2})
Ven   en_s  0 pwl(0 0 2u 0 2.005u {vdd})
Ren   en_s  en 2k
Cen   en    0  2f
Vc0   c0    0 pwl(0 0 1u {b0*vdd})
Vc1   c1    0 pwl(0 0 1u {b1*vdd})
Vc2   c2    0 pwl(0 0 1u {b2*vdd})
Vc3   c3    0 pwl(0 0 1u {b3*vdd})
Vtr   ptrip 0 {trip}

* ---- V_fb behind the sink node's 10 kOhm, 5 ns edges ----
Vf    f     0 pwl(0 0 1u {vrail} 4.5u {vrail} 4.505u {trip-0.05} 6u {trip-0.05} 6.005u {vrail}
+ 7.5u {vrail} 7.505u {trip+0.05}
+ 9u {trip+0.05} 9.005u {trip-0.05} 11u {trip-0.05} 11.005u {trip+0.05}
+ 13u {trip+0.05} 13.005u {trip+0.02}
+ 14u {trip+0.02} 14.005u {trip-0.02} 16u {trip-0.02} 16.005u {trip+0.02}
+ 18u {trip+0.02} 18.005u {trip+0.01}
+ 19u {trip+0.01} 19.005u {trip-0.01} 21u {trip-0.01} 21.005u {trip+0.01}
+ 23u {trip+0.01} 23.005u {vrail}
+ 24u {vrail} 25u {rail2} 26u {rail2} 26.005u {trip-0.05} 27.5u {trip-0.05} 27.505u {rail2})
Rf    f     vfb 10k
Cf    vfb   0   100f
Xc    vrail vdd en vfb c0 c1 c2 c3 ok rdy daub_chain

.options trtol=1
.control
save v(vdd) v(en) v(vfb) v(ok) v(rdy) v(ptrip) i(Vf)
tran 1n 29u 0 10n
let t_last = time[length(time)-1]
if t_last < 29e-6*0.999
  echo "delay: the transient stopped at $&t_last s, before 29e-6 s"
  quit 1
end
let half = maximum(v(vdd))/2
let trip = v(ptrip)[0]

* ---- ready after enable ----
let t_en = -1
let t_rdy = -1
meas tran t_en when v(en)=$&half rise=1 > /dev/null
meas tran t_rdy when v(rdy)=$&half rise=1 > /dev/null
if t_en < 0 or t_rdy < t_en
  echo "delay: rdy did not rise after enable"
  quit 1
end
let t_ready = (t_rdy - t_en)*1e9
echo "t_ready_ns = $&t_ready"

* ---- V_fb current: disabled, ok and fail ----
meas tran i_off avg i(Vf) from=1.5u to=1.9u > /dev/null
meas tran i_ok avg i(Vf) from=8.5u to=8.9u > /dev/null
meas tran i_fail avg i(Vf) from=10.5u to=10.9u > /dev/null
* The sense branch feeds V_fb from the rail, so the current flows out of the pin into Vf.
let ifb_off = i_off*1e12
let ifb_ok = i_ok*1e9
let ifb_fail = i_fail*1e9
echo "ifb_off_pa = $&ifb_off"
echo "ifb_ok_na = $&ifb_ok"
echo "ifb_fail_na = $&ifb_fail"

* ---- delays in ns, from V_fb through the trip to ok through half ----
* ok must be high before each fall and low before each rise
compose starts values 9u 14u 19u
foreach od 50 20 10
  let t_fall = starts[0]
  if $od = 20
    let t_fall = starts[1]
  end
  if $od = 10
    let t_fall = starts[2]
  end
  let t_rise = t_fall + 2e-6
  let tb = t_fall - 10e-9
  let ok_before = -1
  meas tran ok_before find v(ok) at=$&tb > /dev/null
  if ok_before < half
    echo "delay: ok low before the $od mV fall"
    quit 1
  end
  let d = -1
  meas tran d trig v(vfb) val=$&trip fall=1 td=$&tb targ v(ok) val=$&half fall=1 td=$&tb > /dev/null
  if d <= 0
    echo "delay: no fall for $od mV"
    quit 1
  end
  let dns = d*1e9
  echo "fall_od$od = $&dns"
  let tb = t_rise - 10e-9
  meas tran ok_before find v(ok) at=$&tb > /dev/null
  if ok_before > half
    echo "delay: ok high before the $od mV rise"
    quit 1
  end
  let d = -1
  meas tran d trig v(vfb) val=$&trip rise=1 td=$&tb targ v(ok) val=$&half rise=1 td=$&tb > /dev/null
  if d <= 0
    echo "delay: no rise for $od mV"
    quit 1
  end
  let dns = d*1e9
  echo "rise_od$od = $&dns"
end

* ---- fall from the rail and rise back to it ----
let ok_before = -1
meas tran ok_before find v(ok) at=4.49u > /dev/null
if ok_before < half
  echo "delay: ok low before the fall from the rail"
  quit 1
end
let d = -1
meas tran d trig v(vfb) val=$&trip fall=1 td=4.49u targ v(ok) val=$&half fall=1 td=4.49u > /dev/null
if d <= 0
  echo "delay: no fall from the rail"
  quit 1
end
let dns = d*1e9
echo "fall_rail = $&dns"
meas tran ok_before find v(ok) at=5.99u > /dev/null
if ok_before > half
  echo "delay: ok high before the rise to the rail"
  quit 1
end
let d = -1
meas tran d trig v(vfb) val=$&trip rise=1 td=5.99u targ v(ok) val=$&half rise=1 td=5.99u > /dev/null
if d <= 0
  echo "delay: no rise to the rail"
  quit 1
end
let dns = d*1e9
echo "rise_rail = $&dns"

* ---- the same at rail2 ----
meas tran ok_before find v(ok) at=25.99u > /dev/null
if ok_before < half
  echo "delay: ok low before the fall at rail2"
  quit 1
end
let d = -1
meas tran d trig v(vfb) val=$&trip fall=1 td=25.99u targ v(ok) val=$&half fall=1 td=25.99u > /dev/null
if d <= 0
  echo "delay: no fall at rail2"
  quit 1
end
let dns = d*1e9
echo "fall_rail2 = $&dns"
meas tran ok_before find v(ok) at=27.49u > /dev/null
if ok_before > half
  echo "delay: ok high before the rise at rail2"
  quit 1
end
let d = -1
meas tran d trig v(vfb) val=$&trip rise=1 td=27.49u targ v(ok) val=$&half rise=1 td=27.49u > /dev/null
if d <= 0
  echo "delay: no rise at rail2"
  quit 1
end
let dns = d*1e9
echo "rise_rail2 = $&dns"
.endc
