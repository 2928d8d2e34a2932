* ==========================================================================================
* model_equations.sp  the model alone, for the test of its delay and trip equations
* ==========================================================================================
* The test writes a run deck that loads the compiled model, defines subcircuit daub with known
* parameters and includes this. Code 5 on an ideal 0.6 V reference; V_fb from an ideal source.
* ngspice keeps no truncation error on the model's states, so the steps are 1 ns at most.
*   time (us)   event
*   2           en rises
*   4           V_fb from 3.3 V to 0.200 V (50 mV under the trip), back at 6 us
*   8, 10       V_fb to 0.260 V, then to 0.240 V (10 mV steps), back to 3.3 V at 12 us
*   14-34       V_fb falls from 0.254 to 0.246 V (0.4 mV/us)
Vdd   vdd   0 pwl(0 0 1u 1.2)
Vrail vrail 0 pwl(0 0 1u 3.3)
Vref  vref  0 0.6
Ven   en    0 pwl(0 0 2u 0 2.005u 1.2)
Vhi   hi    0 1.2
Vfb   vfb   0 pwl(0 0 1u 3.3 4u 3.3 4.005u 0.2 6u 0.2 6.005u 3.3 8u 3.3 8.005u 0.26 10u 0.26 10.005u 0.24
+ 12u 0.24 12.005u 3.3 13u 3.3 13.005u 0.254 14u 0.254 34u 0.246)
Xd    vrail vdd vdd 0 vref 0 vfb 0 en 0 hi 0 hi 0 flag por_n daub
Cflag flag 0 20f

.control
save v(vfb) v(flag)
tran 1n 34u 0 1n
let d_rail = -1
let d_near = -1
let t_trip = -1
meas tran d_rail trig v(vfb) val=0.25 fall=1 td=3.9u targ v(flag) val=0.6 rise=1 td=3.9u > /dev/null
meas tran d_near trig v(vfb) val=0.25 fall=1 td=9.9u targ v(flag) val=0.6 rise=1 td=9.9u > /dev/null
meas tran t_trip when v(flag)=0.6 rise=1 td=14u > /dev/null
meas tran v_trip find v(vfb) at=$&t_trip > /dev/null
let d_rail = d_rail*1e9
let d_near = d_near*1e9
let trip = v_trip*1e3
echo "rail_ns = $&d_rail"
echo "near_ns = $&d_near"
echo "trip_mv = $&trip"
.endc
