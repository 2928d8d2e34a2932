* ==========================================================================================
* top.sp  whole monitor at code 5: two steps and the trip ramp
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner, the cells, the parameters
* trip (the expected trip point) and tmax (the longest time step), and a daub, the transistors' or
* the model's, ahead of this, so the two runs see the same stimulus and the same measures.
* ngspice keeps no truncation error on the model's states, so the model runs with 1 ns steps at
* most; the transistors' own nodes hold their steps down.
*   time (us)   event
*   1.5         en rises, code 5
*   4.0         V_fb from the rail to trip - 50 mV (step from the rail)
*   7.0, 8.5    V_fb to trip + 50 mV, then to trip - 50 mV (step from near)
*   12-32       V_fb falls at 2 mV/us from trip + 20 mV to trip - 20 mV
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

* ---- supplies and logic, each logic pin through 2 kOhm as in the fixture ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vtr   ptrip 0 {trip}
Ven   en_s  0 pwl(0 0 1.5u 0 1.505u {vdd})
Vhi   hi_s  0 pwl(0 0 1u {vdd})
Ren   en_s  en    2k
Rc0   hi_s  code0 2k
Rc2   hi_s  code2 2k
Cen   en    0 2f
Cc0   code0 0 2f
Cc2   code2 0 2f

* ---- bias, reference and V_fb behind the sink node's 10 kOhm ----
Xvbn  vbn  0 daub_vbn_master
Xvref vref 0 daub_vref_src
Vf    f 0 pwl(0 0 1u {vrail} 4u {vrail} 4.01u {trip-0.05} 5.5u {trip-0.05} 5.51u {vrail}
+ 7u {vrail} 7.01u {trip+0.05} 8.5u {trip+0.05} 8.51u {trip-0.05} 10u {trip-0.05} 10.01u {trip+0.02}
+ 12u {trip+0.02} 32u {trip-0.02})
Rf    f   vfb 10k
Cfb   vfb 0   100f

* ---- monitor and pin loads ----
Xd    vrail vdd vdd 0 vref vbn vfb atest en 0 code0 0 code2 0 flag por_n daub
Rat   atest 0 10Meg
Cflag flag  0 20f
Cporn por_n 0 20f

* trtol 1 and reltol 1e-3 keep the run short; benches/model.tcl repeats a transistors run that stops
* early with 4 ns steps.
.options trtol=1 reltol=1e-3
.csparam tmax={tmax}
.control
save v(vdd) v(vfb) v(flag) v(ptrip)
tran 1n 32u 0 $&tmax
let t_last = time[length(time)-1]
if t_last < 32e-6*0.999
  echo "top: the transient stopped at $&t_last s, before 32e-6 s"
  quit 1
end
let half = maximum(v(vdd))/2
let trip = v(ptrip)[0]

* ---- flag low before each step and before the ramp ----
foreach tb 3.95e-6 8.45e-6 11.95e-6
  let lvl = -1
  meas tran lvl find v(flag) at=$tb > /dev/null
  if lvl > half
    echo "top: flag high at $tb s, before a step or the ramp"
    quit 1
  end
end

* ---- step delays in ns: V_fb through the trip to flag through half ----
let d_rail = -1
let d_near = -1
meas tran d_rail trig v(vfb) val=$&trip fall=1 td=3.9u targ v(flag) val=$&half rise=1 td=3.9u > /dev/null
meas tran d_near trig v(vfb) val=$&trip fall=1 td=8.4u targ v(flag) val=$&half rise=1 td=8.4u > /dev/null
if d_rail <= 0 or d_near <= 0
  echo "top: no flag after a step"
  quit 1
end
let d_rail = d_rail*1e9
let d_near = d_near*1e9
echo "step_rail_ns = $&d_rail"
echo "step_near_ns = $&d_near"

* ---- trip in mV: V_fb where flag rises on the ramp ----
let t_trip = -1
meas tran t_trip when v(flag)=$&half rise=1 td=12u > /dev/null
if t_trip < 0
  echo "top: no trip on the ramp"
  quit 1
end
meas tran v_trip find v(vfb) at=$&t_trip > /dev/null
let trip_mv = v_trip*1e3
echo "trip_mv = $&trip_mv"
.endc
