* ==========================================================================================
* step.sp  flag delay for a step 50 mV past the threshold
* ==========================================================================================
* A measure that finds no event leaves 1 s, and a flag that is already high before its step sets
* every delay to 1 s.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Vrail vrail 0 pwl(0 0 1u {vrail})
Vtst  tst_s 0 0

* ---- enable and code ----
* V_fb sits at the rail from power-up and across every enable. Enabled at 2 us with code 0, then
* code 5 from 12.5 us and code 15 from 20.5 us; disabled and enabled again at 30.5 us (code 15)
* and 35.5 us (code 0), each time with V_fb at the rail before en rises.
* No code-15 fall 40 us after enable: in the 26 step runs of the CI run of ff8eb84 it came within
* 1.8 ns of code 15's fall from the rail after a fail, 41-58 ns under code 0's.
Ven   en_s  0 pwl(0 0 2u 0 2.005u {vdd} 28.5u {vdd} 28.505u 0 30.5u 0 30.505u {vdd}
+ 33.5u {vdd} 33.505u 0 35.5u 0 35.505u {vdd})
Vc0   c0_s  0 pwl(0 0 12.5u 0 12.505u {vdd} 34u {vdd} 34.005u 0)
Vc1   c1_s  0 pwl(0 0 20.5u 0 20.505u {vdd} 34u {vdd} 34.005u 0)
Vc2   c2_s  0 pwl(0 0 12.5u 0 12.505u {vdd} 34u {vdd} 34.005u 0)
Vc3   c3_s  0 pwl(0 0 20.5u 0 20.505u {vdd} 34u {vdd} 34.005u 0)

* ---- V_fb, 10 ns edges ----
* first fall 1 us after enable: 3 us (code 0) and 31.5 us (code 15)
* from vth + 50 mV and from the rail after a fail: 7.5 and 10.5 us (code 0), 15.5 and 18.5 us
* (code 5), 23.5 and 26.5 us (code 15)
* first fall 40 us after enable: 75.5 us (code 0)
Vfbs  fbs 0 pwl(0u 0 1u {vrail} 3.0u {vrail} 3.01u 0.100 4.5u 0.100 4.51u {vrail}
+ 6.0u {vrail} 6.01u 0.200 7.5u 0.200 7.51u 0.100 9.0u 0.100 9.01u {vrail}
+ 10.5u {vrail} 10.51u 0.100 12.0u 0.100 12.01u {vrail}
+ 14.0u {vrail} 14.01u 0.300 15.5u 0.300 15.51u 0.200 17.0u 0.200 17.01u {vrail}
+ 18.5u {vrail} 18.51u 0.200 20.0u 0.200 20.01u {vrail}
+ 22.0u {vrail} 22.01u 0.500 23.5u 0.500 23.51u 0.400 25.0u 0.400 25.01u {vrail}
+ 26.5u {vrail} 26.51u 0.400 28.0u 0.400 28.01u {vrail}
+ 31.5u {vrail} 31.51u 0.400 33.0u 0.400 33.01u {vrail}
+ 75.5u {vrail} 75.51u 0.100)
Rfb   fbs vfb 10k
Xd    vrail vdd vdd_por vfb atest en_s tst_s c0_s c1_s c2_s c3_s flag porn daub_fix
Rat   atest 0 10Meg

* trtol 1: with the drawn comparator a mismatch sample at fast, 3.3 V stopped at 15 us ("timestep too
* small" on vref).
* reltol stays 1e-4: at 1e-3 a mismatch sample at fast, 1.8 V stopped at 6.8 us ("timestep too small"
* on vref).
* abstol 0.1 pA: at 1 pA a mismatch sample at fast, 1.8 V stopped at 8.35 us ("timestep too small" on
* vfb) as the flag rose after the step from the rail at code 0; trtol 3 also ran it.
* No KLU: with it ngspice stopped at fast, 3.3 V, as the flag rose ("timestep too small").
* 100 ns steps: every delay within 0.6 ns of the same run with 20 ns steps at slow and fast on both
* rails, in about 90 % of the time; the edges set their own steps.
.options trtol=1 abstol=1e-13
.csparam t_stop=76.5e-6
.control
save v(vfb) v(flag) v(vdd)
tran 1n $&t_stop 0 100n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < t_stop*0.999
  echo "step: the transient stopped at $&t_last s, before $&t_stop s"
  quit 1
end
let vh = maximum(v(vdd))/2

* the flag must be low just before each step (released, not stuck), then rise after it
let n = 9
let lows = 0
let ds = vector(n)
compose ts values 3e-6 7.5e-6 10.5e-6 15.5e-6 18.5e-6 23.5e-6 26.5e-6 31.5e-6 75.5e-6
compose vths values 0.15 0.15 0.15 0.25 0.25 0.45 0.45 0.45 0.15
let i = 0
while i < n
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
foreach name d0_en1_ns d0_near_ns d0_rail_ns d5_near_ns d5_rail_ns d15_near_ns d15_rail_ns d15_en1_ns d0_en40_ns
  let dc = ds[i]*1e9
  echo "$name = $&dc"
  let i = i + 1
end
.endc
.end
