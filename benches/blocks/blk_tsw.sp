* ==========================================================================================
* blk_tsw.sp  daub_tsw on-resistance and off leakage
* ==========================================================================================
* ---- rail and switch drive, as from daub_lsup through 1 kOhm ----
Vrl vrail 0 pwl(0 0 1u {vrail})
Vpr pr 0 {vrail}                          ; {vrail} as a node, for the control section
Von on_s 0 pwl(0 0 1u {vrail})            ; daub_lsup's out_r when on: follows the rail
Ron on_s on_r 1k
Ronb onb_r 0 1k                           ; its outb_r when on: 0
Roff off_r 0 1k                           ; out_r when off: 0
Voffb offb_s 0 pwl(0 0 1u {vrail})        ; outb_r when off: the rail
Roffb offb_s offb_r 1k

* ---- on: atest forced, vfb 10 mV below ----
Va1 a1 0 pwl(0 0 1u 0.15)
Vf1 f1 0 pwl(0 0 1u 0.14)
X1 vrail 0 f1 a1 on_r onb_r daub_tsw
Va2 a2 0 pwl(0 0 1u 0.45)
Vf2 f2 0 pwl(0 0 1u 0.44)
X2 vrail 0 f2 a2 on_r onb_r daub_tsw
Va3 a3 0 pwl(0 0 1u 1.8)
Vf3 f3 0 pwl(0 0 1u 1.79)
X3 vrail 0 f3 a3 on_r onb_r daub_tsw
Va4 a4 0 pwl(0 0 1u {vrail/2})
Vf4 f4 0 pwl(0 0 1u {vrail/2-0.01})
X4 vrail 0 f4 a4 on_r onb_r daub_tsw
Va5 a5 0 pwl(0 0 1u {vrail})
Vf5 f5 0 pwl(0 0 1u {vrail-0.01})
X5 vrail 0 f5 a5 on_r onb_r daub_tsw

* ---- off: vfb at vrail or 0.2 V, atest at 0 or vrail ----
Vf6 f6 0 pwl(0 0 1u {vrail})
X6 vrail 0 f6 0 off_r offb_r daub_tsw
Vf7 f7 0 pwl(0 0 1u {vrail})
X7 vrail 0 f7 vrail off_r offb_r daub_tsw
Vf8 f8 0 pwl(0 0 1u 0.2)
X8 vrail 0 f8 0 off_r offb_r daub_tsw
Vf9 f9 0 pwl(0 0 1u 0.2)
X9 vrail 0 f9 vrail off_r offb_r daub_tsw

.control
tran 10n 10u
* ---- average current into each vfb source's + terminal ----
meas tran i1 avg i(Vf1) from=8u to=10u > /dev/null
meas tran i2 avg i(Vf2) from=8u to=10u > /dev/null
meas tran i3 avg i(Vf3) from=8u to=10u > /dev/null
meas tran i4 avg i(Vf4) from=8u to=10u > /dev/null
meas tran i5 avg i(Vf5) from=8u to=10u > /dev/null
meas tran i6 avg i(Vf6) from=8u to=10u > /dev/null
meas tran i7 avg i(Vf7) from=8u to=10u > /dev/null
meas tran i8 avg i(Vf8) from=8u to=10u > /dev/null
meas tran i9 avg i(Vf9) from=8u to=10u > /dev/null
* on: R = 10 mV / I
let ron_150m_kohm = 0.01/i1/1000
let ron_450m_kohm = 0.01/i2/1000
let ron_1v8_kohm = 0.01/i3/1000
let ron_mid_kohm = 0.01/i4/1000
let ron_rail_kohm = 0.01/i5/1000
* off: the larger of the two atest cases
let ioff_rail_na = abs(i6)*1e9
if abs(i7) > abs(i6)
  let ioff_rail_na = abs(i7)*1e9
end
let ioff_200m_na = abs(i8)*1e9
if abs(i9) > abs(i8)
  let ioff_200m_na = abs(i9)*1e9
end
echo "ron_150m_kohm = $&ron_150m_kohm"
echo "ron_450m_kohm = $&ron_450m_kohm"
echo "ron_1v8_kohm = $&ron_1v8_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_rail_kohm = $&ron_rail_kohm"
echo "ioff_rail_na = $&ioff_rail_na"
echo "ioff_200m_na = $&ioff_200m_na"
.endc
.end
