* ==========================================================================================
* idle.sp  disabled current from each supply
* ==========================================================================================
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
* ---- supplies and logic ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
* The POR's pin is fed apart, because the disabled-current limit on vdd excludes it.
Vpor  vdd_por 0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
* en, test and the code pins low
Vlo   lo_s  0 0
* V_fb at vrail, as between pulses
Vfbs  fbs 0 pwl(0 0 1u {vrail})
Rfb   fbs vfb 10k
Xd    vrail vdd vdd_por vfb atest lo_s lo_s lo_s lo_s lo_s lo_s flag porn daub_fix
Rat   atest 0 10Meg
.control
tran 5n 100u 0 100n
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 100e-6*0.999
  echo "idle: the transient stopped at $&t_last s, before 100e-6 s"
  quit 1
end
* ---- averages over 80-100 us, positive into DAUB ----
meas tran irail avg i(vrail) from=80u to=100u > /dev/null
meas tran ivdd  avg i(vdd)   from=80u to=100u > /dev/null
meas tran ivref avg i(v.xd.xvref.vref) from=80u to=100u > /dev/null
meas tran iporp avg i(vpor)  from=80u to=100u > /dev/null
let a = -irail*1e9
let b = -ivdd*1e9
let c = -ivref*1e9
let d = -iporp*1e9
echo "i_rail_na = $&a"
echo "i_vdd_na = $&b"
echo "i_vref_na = $&c"
echo "i_por_na = $&d"
.endc
.end
