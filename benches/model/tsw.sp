* ==========================================================================================
* tsw.sp  test switch's on resistance and off leakage
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner and the cells ahead of this.
* The gates are driven as daub_lsup drives them, through 1 kOhm.
Vrl   vrail 0 pwl(0 0 1u {vrail})
Von   on_s  0 pwl(0 0 1u {vrail})
Ron   on_s  on_r 1k
Ronb  onb_r 0 1k
Roff  off_r 0 1k
Voffb offb_s 0 pwl(0 0 1u {vrail})
Roffb offb_s offb_r 1k

* ---- on: atest at 0.25 V, V_fb 10 mV below ----
Va1 a1 0 pwl(0 0 1u 0.25)
Vf1 f1 0 pwl(0 0 1u 0.24)
X1  vrail 0 f1 a1 on_r onb_r daub_tsw

* ---- off: V_fb at the rail, atest at 0 ----
Vf2 f2 0 pwl(0 0 1u {vrail})
X2  vrail 0 f2 0 off_r offb_r daub_tsw

.control
tran 10n 5u
let t_last = time[length(time)-1]
if t_last < 5e-6*0.999
  echo "tsw: the transient stopped at $&t_last s, before 5e-6 s"
  quit 1
end
meas tran i1 avg i(Vf1) from=4u to=5u > /dev/null
meas tran i2 avg i(Vf2) from=4u to=5u > /dev/null
let r_switch = 0.01/i1/1e3
let i_off = abs(i2)*1e12
echo "r_switch_kohm = $&r_switch"
echo "ioff_switch_pa = $&i_off"
.endc
