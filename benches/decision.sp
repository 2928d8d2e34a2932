* ==========================================================================================
* decision.sp  code-to-flag settling at 5 mV past the threshold
* ==========================================================================================
* The decisions are placed 5 mV past thresholds measured earlier in the same transient, so that the
* overdrive is the one a search leaves on its last decisions at this corner.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice

* ---- supplies, enable, test switch on ----
Vdd   vdd     0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Vrail vrail   0 pwl(0 0 1u {vrail})
Ven   en_s    0 pwl(0 0 1.5u 0 1.505u {vdd})

* ---- tester through 1 kOhm and the test switch ----
* Thresholds: each code from its level P + 4 mV, down to P - 8 mV and back at 1 mV/us. After
* 104 us the ramp source holds 434 mV and vadj, set by the control section, moves V_fb.
* The comparator lags a ramp by about a millivolt, which reads as hysteresis: 3.7 mV at 2 mV/us,
* 2.2 mV at 1 mV/us and 1.4 mV at 0.5 mV/us (code 5, typ, extracted comparator, copies of this deck
* run by hand), where halving 1 mV/us moved every threshold of the four codes by 0.47 mV or less.
Vramp tr  0 pwl(0 0 1u 0.290 4u 0.290 4.01u 0.254 5u 0.254 17u 0.242 29u 0.254
+ 29.01u 0.274 30u 0.274 42u 0.262 54u 0.274
+ 54.01u 0.414 55u 0.414 67u 0.402 79u 0.414
+ 79.01u 0.434 80u 0.434 92u 0.422 104u 0.434)
Vadj  tfs tr 0
Rt    tfs atest 1k

* ---- code pins, 5 ns edges ----
* codes 5, 6, 13, 14 for the thresholds, then 4 5 6 5 12 13 14 13 with decisions at 107, 112,
* 117 and 122 us; code2 stays high throughout
Vc0   c0 0 pwl(0 0 1u {vdd} 29u {vdd} 29.005u 0 54u 0 54.005u {vdd} 79u {vdd} 79.005u 0
+ 107u 0 107.005u {vdd} 109u {vdd} 109.005u 0 112u 0 112.005u {vdd} 114u {vdd} 114.005u 0
+ 117u 0 117.005u {vdd} 119u {vdd} 119.005u 0 122u 0 122.005u {vdd})
Vc1   c1 0 pwl(0 0 29u 0 29.005u {vdd} 54u {vdd} 54.005u 0 79u 0 79.005u {vdd} 104u {vdd} 104.005u 0
+ 109u 0 109.005u {vdd} 112u {vdd} 112.005u 0 119u 0 119.005u {vdd} 122u {vdd} 122.005u 0)
Vc2   c2 0 pwl(0 0 1u {vdd})
Vc3   c3 0 pwl(0 0 54u 0 54.005u {vdd} 104u {vdd} 104.005u 0 114u 0 114.005u {vdd})

Xd    vrail vdd vdd_por vfb atest en_s en_s c0 c1 c2 c3 flag porn daub_fix

* trtol 2 and 20 ns steps: with trtol 1 and 50 ns steps the slow corner stopped at 52 to 59 us
* ("timestep too small" on atest and vbn) on some comparator sizes.
.options trtol=2
.control
save v(vfb) v(tfs) v(flag) v(xd.code0) v(vdd)
stop when time = 104u
stop when time = 109u
stop when time = 114u
stop when time = 119u
tran 1n 124u 0 20n
let t_last = time[length(time)-1]
if t_last < 104e-6*0.999
  echo "decision: the threshold ramps stopped at $&t_last s, before 104e-6 s"
  quit 1
end

* ---- thresholds: V_fb at the pin where flag rises (fail) and falls (OK) ----
let vh = maximum(v(vdd))/2
compose codes values 5 6 13 14
compose tseg values 4e-6 29e-6 54e-6 79e-6
let tfail = vector(4)
let tok = vector(4)
let sf = vector(4)
let so = vector(4)
let i = 0
while i < 4
  let t1 = tseg[i] + 1e-6
  let t2 = tseg[i] + 13e-6
  let t3 = tseg[i] + 25e-6
  let kv = codes[i]
  set kn = "$&kv"
  let lvl = -1
  meas tran lvl find v(flag) at=$&t1 > /dev/null
  if (lvl lt 0) or (lvl gt vh)
    echo "decision: code $kn fails at the top of its ramp"
    quit 1
  end
  let te = -1
  meas tran te when v(flag)=$&vh rise=1 td=$&t1 > /dev/null
  if (te lt t1) or (te gt t2)
    echo "decision: no fail threshold of code $kn on its falling ramp"
    quit 1
  end
  let vp = -1
  let vs = -1
  meas tran vp find v(vfb) at=$&te > /dev/null
  meas tran vs find v(tfs) at=$&te > /dev/null
  if (vp lt 0) or (vs lt 0)
    echo "decision: no V_fb at the fail threshold of code $kn"
    quit 1
  end
  let tfail[i] = vp
  let sf[i] = vs
  let te = -1
  meas tran te when v(flag)=$&vh fall=1 td=$&t2 > /dev/null
  if (te lt t2) or (te gt t3)
    echo "decision: no OK threshold of code $kn on its rising ramp"
    quit 1
  end
  let vp = -1
  let vs = -1
  meas tran vp find v(vfb) at=$&te > /dev/null
  meas tran vs find v(tfs) at=$&te > /dev/null
  if (vp lt 0) or (vs lt 0)
    echo "decision: no V_fb at the OK threshold of code $kn"
    quit 1
  end
  let tok[i] = vp
  let so[i] = vs
  let i = i + 1
end
let prog = 0.150 + 0.020*codes
let above = tok - prog
let below = prog - tfail
let err = maximum(above)*1000
if maximum(below)*1000 > err
  let err = maximum(below)*1000
end
let hyst = maximum(tok - tfail)*1000

* ---- decisions: V_fb 5 mV past code 5's, then code 13's thresholds ----
* The tester's level is set, not the pin's, so that the drop across 1 kOhm and the switch is the
* same as on the ramps.
let lvl1 = sf[0] - 0.005 - 0.434
alter vadj dc = $&lvl1
resume
let lvl2 = so[0] + 0.005 - 0.434
alter vadj dc = $&lvl2
resume
let lvl3 = sf[2] - 0.005 - 0.434
alter vadj dc = $&lvl3
resume
let lvl4 = so[2] + 0.005 - 0.434
alter vadj dc = $&lvl4
resume

* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 124e-6*0.999
  echo "decision: the transient stopped at $&t_last s, before 124e-6 s"
  quit 1
end

* ---- settling: code0's edge to the last crossing of flag in the next 2 us ----
compose tedge values 107e-6 112e-6 117e-6 122e-6
compose rising values 1 0 1 0
compose thr values 0 0 0 0
let thr[0] = tfail[0]
let thr[1] = tok[0]
let thr[2] = tfail[2]
let thr[3] = tok[2]
let dly = vector(4)
let od = vector(4)
let j = 0
while j < 4
  let tb = tedge[j] - 20e-9
  let tw = tedge[j] + 1.95e-6
  let before = -1
  let after = -1
  meas tran before find v(flag) at=$&tb > /dev/null
  meas tran after find v(flag) at=$&tw > /dev/null
  if (before lt 0) or (after lt 0)
    echo "decision: no flag level around decision $&j"
    quit 1
  end
  let good = 0
  if rising[j] = 1
    let good = (before lt vh) and (after gt vh)
  else
    let good = (before gt vh) and (after lt vh)
  end
  if good = 0
    echo "decision: flag did not settle from the opposite state in decision $&j"
    quit 1
  end
  let vp = -1
  meas tran vp find v(vfb) at=$&tb > /dev/null
  if vp < 0
    echo "decision: no V_fb before decision $&j"
    quit 1
  end
  if rising[j] = 1
    let od[j] = (thr[j] - vp)*1000
  else
    let od[j] = (vp - thr[j])*1000
  end
  let te = -1
  let tl = -1
  let ta = tedge[j] - 50e-9
  meas tran te when v(xd.code0)=$&vh rise=1 td=$&ta > /dev/null
  if (te lt ta) or (te gt tedge[j] + 50e-9)
    echo "decision: no code0 edge at decision $&j"
    quit 1
  end
  meas tran tl when v(flag)=$&vh cross=LAST from=$&te to=$&tw > /dev/null
  if tl < te
    echo "decision: no flag crossing after decision $&j"
    quit 1
  end
  let dly[j] = (tl - te)*1e9
  let j = j + 1
end

* ---- figures ----
let dfail = dly[0]
if dly[2] > dfail
  let dfail = dly[2]
end
let dok = dly[1]
if dly[3] > dok
  let dok = dly[3]
end
let odmin = minimum(od)
echo "err_hyst_mv = $&err"
echo "hyst_mv = $&hyst"
echo "dec_fail_ns = $&dfail"
echo "dec_ok_ns = $&dok"
echo "dec_od_mv = $&odmin"
let j = 0
foreach name dec5_fail_ns dec5_ok_ns dec13_fail_ns dec13_ok_ns
  let dj = dly[j]
  echo "$name = $&dj"
  let j = j + 1
end
let i = 0
while i < 4
  let kv = codes[i]
  set kn = "$&kv"
  let a = tfail[i]*1000
  let b = tok[i]*1000
  echo "tf{$kn}_mv = $&a"
  echo "to{$kn}_mv = $&b"
  let i = i + 1
end
.endc
.end
