* ==========================================================================================
* power.sp  enabled power and the current drawn from V_fb
* ==========================================================================================
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
* ---- supplies and logic, code 5 (250 mV) ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por 0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vlo   lo_s  0 0
Vhi   hi_s  0 pwl(0 0 1u {vdd})
Ven   en_s  0 pwl(0 0 46u 0 46.005u {vdd})
* ---- V_fb windows ----
* disabled: vrail (20-30 us), 250 mV (35-45 us)
* enabled from 46 us: vrail, vth + 50 mV, vth, vth - 50 mV, 350 to 150 mV over 10 us, 0 V
Vfbs  fbs 0 pwl(0 0 1u {vrail} 30u {vrail} 30.01u 0.25 45u 0.25 45.01u {vrail} 55u {vrail} 55.01u 0.30
+ 60u 0.30 60.01u 0.25 65u 0.25 65.01u 0.20 70u 0.20 70.01u 0.35 80u 0.15 80.01u 0)
Rfb   fbs vfb 10k
Xd    vrail vdd vdd_por vfb atest en_s lo_s hi_s lo_s hi_s lo_s flag porn daub_fix
Rat   atest 0 10Meg
* power into DAUB from every pin (vref's current flows out of its 0.6 V source)
Bp    pw 0 V = -(v(vrail)*i(vrail) + v(vdd)*i(vdd) + v(vdd_por)*i(vpor) + 0.6*i(v.xd.xvref.vref) + v(vfb)*i(vfbs))
* trtol 1: at the default 7 the run at fast stopped at 0.89 us as the supplies ramped ("timestep
* too small" on the POR's pnp).
.options trtol=1
.control
tran 5n 85u 0 50n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 85e-6*0.999
  echo "power: the transient stopped at $&t_last s, before 85e-6 s"
  quit 1
end
* ---- V_fb current, every window ----
meas tran fd1 avg i(vfbs) from=20u to=30u > /dev/null
meas tran fd2 avg i(vfbs) from=35u to=45u > /dev/null
meas tran fe1 avg i(vfbs) from=50u to=55u > /dev/null
meas tran fe2 avg i(vfbs) from=56u to=60u > /dev/null
meas tran fe3 avg i(vfbs) from=61u to=65u > /dev/null
meas tran fe4 avg i(vfbs) from=66u to=70u > /dev/null
meas tran fe5 avg i(vfbs) from=70.5u to=80u > /dev/null
meas tran fe6 avg i(vfbs) from=81u to=85u > /dev/null
* ---- power, enabled windows ----
meas tran pe1 avg v(pw) from=50u to=55u > /dev/null
meas tran pe2 avg v(pw) from=56u to=60u > /dev/null
meas tran pe3 avg v(pw) from=61u to=65u > /dev/null
meas tran pe4 avg v(pw) from=66u to=70u > /dev/null
meas tran pe5 avg v(pw) from=70.5u to=80u > /dev/null
meas tran pe6 avg v(pw) from=81u to=85u > /dev/null
compose pp values $&pe1 $&pe2 $&pe3 $&pe4 $&pe5 $&pe6
compose ff values $&fd1 $&fd2 $&fe1 $&fe2 $&fe3 $&fe4 $&fe5 $&fe6
let p = maximum(pp)*1e6
let f = maximum(abs(ff))*1e9
echo "p_uw = $&p"
echo "ifb_na = $&f"
.endc
.end
