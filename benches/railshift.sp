* ==========================================================================================
* railshift.sp  trip shift between the 1.8 V and 3.3 V rails
* ==========================================================================================
* Each code's lane finds its trip at a 1.8 V rail, lifts the rail to 3.3 V and finds it again. The
* two ramps are alike, so their lag cancels in the difference. The tap current is read on both rails
* with V_fb 10 mV above the trip.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

* ---- lane: code bits b0..b3, V_fb around vtap ----
.param b0=0 b1=0 b2=0 b3=0 vtap=0.15
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u 1.8 12u 1.8 14u 3.3)
Vc0   c0    0 pwl(0 0 1u {b0*vdd})
Vc1   c1    0 pwl(0 0 1u {b1*vdd})
Vc2   c2    0 pwl(0 0 1u {b2*vdd})
Vc3   c3    0 pwl(0 0 1u {b3*vdd})
* V_fb from the rail to vtap + 10 mV at 2 us, down 2 mV/us to vtap - 10 mV from 5 to 15 us (Vg has
* settled); back at 15.5 us, after the rail has risen, and down again from 19 to 29 us
Vf    f     0 pwl(0 0 1u 1.8 2u 1.8 2.01u {vtap+0.010} 5u {vtap+0.010} 15u {vtap-0.010}
+ 15.5u {vtap-0.010} 15.51u {vtap+0.010} 19u {vtap+0.010} 29u {vtap-0.010})
Rf    f     vfb 10k
Cf    vfb   0 100f

* ---- trip path with the tap's current measured ----
Xvbn  vbn   0 daub_vbn_master
Xvref vref  0 daub_vref_src
Xup   vrail vdd 0 vdd en_r enb_r daub_lsup
Xlad  vref  0 vdd vdd c0 c1 c2 c3 vth daub_ladder
Vtap  vth   vthc 0
Xcmp  vrail 0 vfb vthc vbn en_r enb_r ok_r rdy_r vref daub_cmp
Xls   vrail vdd 0 ok_r ok daub_ls
cw_vth vth  0 6f
cw_okr ok_r 0 5f

.options trtol=1
.control
save v(vrail) v(ok_r) v(vfb) i(Vtap)
set worst = "0"
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  let vtap = 0.15 + 0.02*k
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam vtap = $&vtap
  reset
  tran 10n 29u 0 50n
  let t_last = time[length(time)-1]
  if t_last < 29e-6*0.999
    echo "railshift: code $&k stopped at $&t_last s, before 29e-6 s"
    quit 1
  end

  * ---- trips: V_fb where ok_r falls through half the rail ----
  let d = v(ok_r) - v(vrail)/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when d=0 fall=1 from=5u to=15u > /dev/null
  meas tran t2 when d=0 fall=1 from=19u to=29u > /dev/null
  if (t1 lt 5e-6) or (t2 lt 19e-6)
    echo "railshift: no trip on both rails at code $&k"
    quit 1
  end
  let v1 = -1
  let v2 = -1
  meas tran v1 find v(vfb) at=$&t1 > /dev/null
  meas tran v2 find v(vfb) at=$&t2 > /dev/null
  if (v1 lt 0) or (v2 lt 0)
    echo "railshift: no V_fb at a trip of code $&k"
    quit 1
  end
  let dv = (v2 - v1)*1000
  set kn = "$&k"
  echo "shift{$kn}_mv = $&dv"
  let worst = $worst
  if abs(dv) > worst
    let worst = abs(dv)
  end
  set worst = "$&worst"

  * ---- tap current at code 7, V_fb above the trip on each rail ----
  if k = 7
    let i18 = 1
    let i33 = 1
    meas tran i18 avg i(Vtap) from=4.5u to=5u > /dev/null
    meas tran i33 avg i(Vtap) from=18.5u to=19u > /dev/null
    if (i18 gt 0) or (i33 gt 0)
      echo "railshift: no tap current at code 7"
      quit 1
    end
    let itap18 = -i18*1e9
    let itap33 = -i33*1e9
    set tap18 = "$&itap18"
    set tap33 = "$&itap33"
  end
  destroy all
  let k = k + 1
end

* ---- figures ----
let shift = $worst
let itap18 = $tap18
let itap33 = $tap33
let dtap = itap33 - itap18
echo "shift_mv = $&shift"
echo "itap18_na = $&itap18"
echo "itap33_na = $&itap33"
echo "dtap_na = $&dtap"
.endc
.end
