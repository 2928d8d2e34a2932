* ==========================================================================================
* trips16.sp  the model's trip at each of the 16 codes
* ==========================================================================================
* The run deck written by benches/model_sweeps.tcl puts the title, the corner and the model as
* subcircuit daub ahead of this. Each code has its own monitor and reference; V_fb falls at
* 2 mV/us from the code's level + 30 mV at 6 us to its level - 30 mV at 36 us. ngspice keeps no
* truncation error on the model's states, so the steps are 1 ns at most.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

* ---- supplies and enable ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vhi   hi    0 pwl(0 0 1u {vdd})
Ven   en    0 pwl(0 0 1.5u 0 1.505u {vdd})
Xvbn  vbn   0 daub_vbn_master

* ---- one monitor a code ----
Vf0   f0   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.180 6u 0.180 36u 0.120)
Rf0   f0   vfb0   10k
Cf0   vfb0   0 100f
Xr0   vref0   0 daub_vref_src
X0    vrail vdd vdd 0 vref0 vbn vfb0 at0 en 0 0 0 0 0 flag0 pn0 daub
Rat0  at0   0 10Meg
Cfl0  flag0  0 20f
Vf1   f1   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.200 6u 0.200 36u 0.140)
Rf1   f1   vfb1   10k
Cf1   vfb1   0 100f
Xr1   vref1   0 daub_vref_src
X1    vrail vdd vdd 0 vref1 vbn vfb1 at1 en 0 hi 0 0 0 flag1 pn1 daub
Rat1  at1   0 10Meg
Cfl1  flag1  0 20f
Vf2   f2   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.220 6u 0.220 36u 0.160)
Rf2   f2   vfb2   10k
Cf2   vfb2   0 100f
Xr2   vref2   0 daub_vref_src
X2    vrail vdd vdd 0 vref2 vbn vfb2 at2 en 0 0 hi 0 0 flag2 pn2 daub
Rat2  at2   0 10Meg
Cfl2  flag2  0 20f
Vf3   f3   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.240 6u 0.240 36u 0.180)
Rf3   f3   vfb3   10k
Cf3   vfb3   0 100f
Xr3   vref3   0 daub_vref_src
X3    vrail vdd vdd 0 vref3 vbn vfb3 at3 en 0 hi hi 0 0 flag3 pn3 daub
Rat3  at3   0 10Meg
Cfl3  flag3  0 20f
Vf4   f4   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.260 6u 0.260 36u 0.200)
Rf4   f4   vfb4   10k
Cf4   vfb4   0 100f
Xr4   vref4   0 daub_vref_src
X4    vrail vdd vdd 0 vref4 vbn vfb4 at4 en 0 0 0 hi 0 flag4 pn4 daub
Rat4  at4   0 10Meg
Cfl4  flag4  0 20f
Vf5   f5   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.280 6u 0.280 36u 0.220)
Rf5   f5   vfb5   10k
Cf5   vfb5   0 100f
Xr5   vref5   0 daub_vref_src
X5    vrail vdd vdd 0 vref5 vbn vfb5 at5 en 0 hi 0 hi 0 flag5 pn5 daub
Rat5  at5   0 10Meg
Cfl5  flag5  0 20f
Vf6   f6   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.300 6u 0.300 36u 0.240)
Rf6   f6   vfb6   10k
Cf6   vfb6   0 100f
Xr6   vref6   0 daub_vref_src
X6    vrail vdd vdd 0 vref6 vbn vfb6 at6 en 0 0 hi hi 0 flag6 pn6 daub
Rat6  at6   0 10Meg
Cfl6  flag6  0 20f
Vf7   f7   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.320 6u 0.320 36u 0.260)
Rf7   f7   vfb7   10k
Cf7   vfb7   0 100f
Xr7   vref7   0 daub_vref_src
X7    vrail vdd vdd 0 vref7 vbn vfb7 at7 en 0 hi hi hi 0 flag7 pn7 daub
Rat7  at7   0 10Meg
Cfl7  flag7  0 20f
Vf8   f8   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.340 6u 0.340 36u 0.280)
Rf8   f8   vfb8   10k
Cf8   vfb8   0 100f
Xr8   vref8   0 daub_vref_src
X8    vrail vdd vdd 0 vref8 vbn vfb8 at8 en 0 0 0 0 hi flag8 pn8 daub
Rat8  at8   0 10Meg
Cfl8  flag8  0 20f
Vf9   f9   0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.360 6u 0.360 36u 0.300)
Rf9   f9   vfb9   10k
Cf9   vfb9   0 100f
Xr9   vref9   0 daub_vref_src
X9    vrail vdd vdd 0 vref9 vbn vfb9 at9 en 0 hi 0 0 hi flag9 pn9 daub
Rat9  at9   0 10Meg
Cfl9  flag9  0 20f
Vf10  f10  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.380 6u 0.380 36u 0.320)
Rf10  f10  vfb10  10k
Cf10  vfb10  0 100f
Xr10  vref10  0 daub_vref_src
X10   vrail vdd vdd 0 vref10 vbn vfb10 at10 en 0 0 hi 0 hi flag10 pn10 daub
Rat10 at10  0 10Meg
Cfl10 flag10 0 20f
Vf11  f11  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.400 6u 0.400 36u 0.340)
Rf11  f11  vfb11  10k
Cf11  vfb11  0 100f
Xr11  vref11  0 daub_vref_src
X11   vrail vdd vdd 0 vref11 vbn vfb11 at11 en 0 hi hi 0 hi flag11 pn11 daub
Rat11 at11  0 10Meg
Cfl11 flag11 0 20f
Vf12  f12  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.420 6u 0.420 36u 0.360)
Rf12  f12  vfb12  10k
Cf12  vfb12  0 100f
Xr12  vref12  0 daub_vref_src
X12   vrail vdd vdd 0 vref12 vbn vfb12 at12 en 0 0 0 hi hi flag12 pn12 daub
Rat12 at12  0 10Meg
Cfl12 flag12 0 20f
Vf13  f13  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.440 6u 0.440 36u 0.380)
Rf13  f13  vfb13  10k
Cf13  vfb13  0 100f
Xr13  vref13  0 daub_vref_src
X13   vrail vdd vdd 0 vref13 vbn vfb13 at13 en 0 hi 0 hi hi flag13 pn13 daub
Rat13 at13  0 10Meg
Cfl13 flag13 0 20f
Vf14  f14  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.460 6u 0.460 36u 0.400)
Rf14  f14  vfb14  10k
Cf14  vfb14  0 100f
Xr14  vref14  0 daub_vref_src
X14   vrail vdd vdd 0 vref14 vbn vfb14 at14 en 0 0 hi hi hi flag14 pn14 daub
Rat14 at14  0 10Meg
Cfl14 flag14 0 20f
Vf15  f15  0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u 0.480 6u 0.480 36u 0.420)
Rf15  f15  vfb15  10k
Cf15  vfb15  0 100f
Xr15  vref15  0 daub_vref_src
X15   vrail vdd vdd 0 vref15 vbn vfb15 at15 en 0 hi hi hi hi flag15 pn15 daub
Rat15 at15  0 10Meg
Cfl15 flag15 0 20f

.control
save v(vdd) v(vfb0) v(flag0) v(vfb1) v(flag1) v(vfb2) v(flag2) v(vfb3) v(flag3) v(vfb4) v(flag4) v(vfb5) v(flag5) v(vfb6) v(flag6) v(vfb7) v(flag7) v(vfb8) v(flag8) v(vfb9) v(flag9) v(vfb10) v(flag10) v(vfb11) v(flag11) v(vfb12) v(flag12) v(vfb13) v(flag13) v(vfb14) v(flag14) v(vfb15) v(flag15)
tran 1n 36u 0 1n
let t_last = time[length(time)-1]
if t_last < 36e-6*0.999
  echo "trips16: the transient stopped at $&t_last s, before 36e-6 s"
  quit 1
end
let half = maximum(v(vdd))/2

* ---- trip in mV: V_fb where flag rises on the ramp ----
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lvl = -1
  meas tran lvl find v(flag$k) at=5.9u > /dev/null
  if lvl > half
    echo "trips16: flag $k high before the ramp"
    quit 1
  end
  let t_trip = -1
  meas tran t_trip when v(flag$k)=$&half rise=1 td=6u > /dev/null
  if t_trip < 0
    echo "trips16: no trip at code $k"
    quit 1
  end
  meas tran v_trip find v(vfb$k) at=$&t_trip > /dev/null
  let trip_mv = v_trip*1e3
  echo "trip_code$k = $&trip_mv"
end
.endc
