* ==========================================================================================
* step.sp  flag delay for a step 50 mV past the threshold
* ==========================================================================================
* A measure that finds no event leaves 1 s, and a flag that is already high before its step sets
* all six delays to 1 s.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Vrail vrail 0 pwl(0 0 1u {vrail})
Ven   en_s  0 pwl(0 0 1.5u 0 1.505u {vdd})
Vtst  tst_s 0 0
* code 0 from 2 us, code 5 from 10 us, code 15 from 18 us; each block steps from vth + 50 mV and
* from vrail to vth - 50 mV with a 10 ns edge
Vc0   c0_s  0 pwl(0 0 10u 0 10.005u {vdd})
Vc1   c1_s  0 pwl(0 0 18u 0 18.005u {vdd})
Vc2   c2_s  0 pwl(0 0 10u 0 10.005u {vdd})
Vc3   c3_s  0 pwl(0 0 18u 0 18.005u {vdd})
Vfbs  fbs 0 pwl(0u 0 1u {vrail} 3.5u {vrail} 3.51u 0.200 5.0u 0.200 5.01u 0.100 6.5u 0.100 6.51u {vrail}
+ 8.0u {vrail} 8.01u 0.100 9.5u 0.100 9.51u {vrail} 11.5u {vrail} 11.51u 0.300 13.0u 0.300 13.01u 0.200
+ 14.5u 0.200 14.51u {vrail} 16.0u {vrail} 16.01u 0.200 17.5u 0.200 17.51u {vrail} 19.5u {vrail}
+ 19.51u 0.500 21.0u 0.500 21.01u 0.400 22.5u 0.400 22.51u {vrail} 24.0u {vrail} 24.01u 0.400
+ 25.5u 0.400 25.51u {vrail})
Rfb   fbs vfb 10k
Xd    vrail vdd vdd_por vfb atest en_s tst_s c0_s c1_s c2_s c3_s flag porn daub_fix
Rat   atest 0 10Meg
* trtol 1: with the drawn comparator a mismatch sample at fast, 3.3 V stopped at 15 us ("timestep too
* small" on vref).
* 20 ns steps: delay 260.47 against 260.37 ns with 5 ns steps at fast, 3.3 V, in 85 % of the time.
* reltol stays 1e-4: at 1e-3 a mismatch sample at fast, 1.8 V stopped at 6.8 us ("timestep too small"
* on vref).
* abstol 0.1 pA: at 1 pA a mismatch sample at fast, 1.8 V stopped at 8.35 us ("timestep too small" on
* vfb) as the flag rose after the step from the rail at code 0; trtol 3 also ran it.
.options trtol=1 abstol=1e-13
* No KLU: with it ngspice stopped at fast, 3.3 V, as the flag rose ("timestep too small").
.control
save v(vfb) v(flag) v(vdd)
tran 1n 26u 0 20n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 26e-6*0.999
  echo "step: the transient stopped at $&t_last s, before 26e-6 s"
  quit 1
end
let vh = maximum(v(vdd))/2
* the flag must be low just before each step (released, not stuck), then rise after it
let lows = 0
let ds = vector(6)
compose ts values 5e-6 8e-6 13e-6 16e-6 21e-6 24e-6
compose vths values 0.15 0.15 0.25 0.25 0.45 0.45
let i = 0
while i < 6
  let vth = vths[i]
  let tb = ts[i] - 50e-9
  let tm = ts[i] - 100e-9
  let lvl = -1
  meas tran lvl find v(flag) at=$&tb > /dev/null
  if lvl > vh
    let lows = lows + 1
  end
  let d = 1
  meas tran d trig v(vfb) val=$&vth fall=1 td=$&tm targ v(flag) val=$&vh rise=1 td=$&tm > /dev/null
  let ds[i] = d
  let i = i + 1
end
if lows > 0
  echo "step: the flag was high before $&lows step(s)"
  let ds = ds*0 + 1
end
let dns = maximum(ds)*1e9
echo "delay_ns = $&dns"
let i = 0
foreach name d0_near_ns d0_rail_ns d5_near_ns d5_rail_ns d15_near_ns d15_rail_ns
  let dc = ds[i]*1e9
  echo "$name = $&dc"
  let i = i + 1
end
.endc
.end
