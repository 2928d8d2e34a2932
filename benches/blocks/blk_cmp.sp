* ==========================================================================================
* blk_cmp.sp  daub_cmp block bench
* ==========================================================================================
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

.param vt=0.25              ; programmed tap (V)
.param rth=109e3            ; tap Thevenin resistance at code 5
.param ten=10u              ; enable time
.param vfbdis=0.25          ; V_fb while disabled, second half (V)
.param vfben=0.3            ; V_fb at enable (V)
.param dip=0                ; 1: rail-good run
.param vtop={vrail+dip*(3.3-vrail)}   ; rail-good run levels (all {vrail} when dip=0)
.param vlow={vrail+dip*(1.3-vrail)}
.param vdrop={vrail+dip*(1.5-vrail)}
.param runs=0               ; 1: V_fb step sequence
* rppd w=0.5u: about 3.39 kOhm per 6.4 um
.param ltop={rth*0.6/vt/3.39e3*6.4e-6}
.param lbot={rth*0.6/(0.6-vt)/3.39e3*6.4e-6}
.param t0={ten+2u}

Vpr  pr 0 {vrail}           ; vrail and vrail/2 as nodes for .control
Vph  ph 0 {vrail/2}

Vra  vr0 0 dc {vrail} pwl(0 0 1u {vrail} {ten+3u} {vrail} {ten+4u} {vtop} {ten+6u} {vtop} {ten+26u} {vlow}
+ {ten+46u} {vtop} {ten+50u} {vtop} {ten+51u} {vdrop} {ten+56u} {vdrop})
Rra  vr0 vrail 10
XMST vbn 0 daub_vbn_master
XREF vref 0 daub_vref_src
XRT  vref vth 0 rppd w=0.5u l={ltop}
XRB  vth 0 0 rppd w=0.5u l={lbot}
XRTR vref vthr 0 rppd w=0.5u l={ltop}     ; unloaded copy: the programmed level
XRBR vthr 0 0 rppd w=0.5u l={lbot}

Ven  en 0 dc {vrail} pwl(0 0 {ten} 0 {ten+5n} {vrail} {ten+3u} {vrail} {ten+4u} {vtop} {ten+6u} {vtop}
+ {ten+26u} {vlow} {ten+46u} {vtop} {ten+50u} {vtop} {ten+51u} {vdrop} {ten+56u} {vdrop})
Renr en en_r 1k
Venb enb 0 dc 0 pwl(0 0 1u {vrail} {ten} {vrail} {ten+5n} 0)
Renb enb enb_r 1k

* V_fb: at vrail from power-up, vfbdis from 5 us, vfben from ten-1u; then (runs=1, vfben = vth+50 mV)
* at t0: vth-50 mV (fall), +1u: vth+50 (rise), +2u: vrail, +3u: vth-50 (fall from rail), +4u: vrail
* (rise to rail), +5u: vth+10, +6.5u: vth-10 (fall at 10 mV), +8u: vth+10 (rise at 10 mV)
Vfbs vfbs 0 dc {vt+0.03} pwl(0 0 1u {vrail} 5u {vrail} 5.005u {vfbdis} {ten-1u} {vfbdis} {ten-1u+5n} {vfben}
+ {t0} {vfben} {t0+5n} {vfben-runs*0.1}
+ {t0+1u} {vfben-runs*0.1} {t0+1u+5n} {vfben}
+ {t0+2u} {vfben} {t0+2u+5n} {vfben+runs*(vrail-vfben)}
+ {t0+3u} {vfben+runs*(vrail-vfben)} {t0+3u+5n} {vfben-runs*0.1}
+ {t0+4u} {vfben-runs*0.1} {t0+4u+5n} {vfben+runs*(vrail-vfben)}
+ {t0+5u} {vfben+runs*(vrail-vfben)} {t0+5u+5n} {vfben-runs*0.04}
+ {t0+6.5u} {vfben-runs*0.04} {t0+6.5u+5n} {vfben-runs*0.06}
+ {t0+8u} {vfben-runs*0.06} {t0+8u+5n} {vfben-runs*0.04})
Rfb  vfbs vfb 1k

Cok  ok_r 0 3f
Crd  rdy_r 0 3f
X1 vrail 0 vfb vth vbn en_r enb_r ok_r rdy_r vref daub_cmp

* leakage on the rail-good tap, zero except in the operating points
Ilk  x1.rt 0 dc 0

* stack current replicas
* A drawn cell's devices are renumbered, so the stack's end elements are read through copies: a
* diode of the same size across a buffered copy of each end element's voltage.
Ebot  rbot_s 0 x1.rs7 0 1
Vbot  rbot_d 0 0
Xbot  rbot_d rbot_d rbot_s rbot_s sg13_lv_pmos w=1.3u l=1u
Etop  rtop_s 0 x1.st 0 1
Etp1  rtop_g 0 x1.rs1 0 1
Vtop  rtop_d rtop_g 0
Xtop  rtop_d rtop_d rtop_s rtop_s sg13_lv_pmos w=1.3u l=1u

.control
set num_threads=1

* ======== (1) static trip: dc sweep of V_fb from vth+30 mV down to vth-30 mV ========
alterparam vt=0.15
reset
* the first dc point can fail to converge; retry from a slightly different start
dc Vfbs 0.1800 0.12 -1e-4
let tk = -1
meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
if tk < 0
  dc Vfbs 0.1813 0.12 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.1826 0.12 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.1839 0.12 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
let vr = -1
meas dc vr find v(vthr) at=0.15 > /dev/null
let e = 1000*(tk-vr)
if tk > 0
  echo "trip150_mv = $&e"
else
  echo "no trip found at the 150 mV tap"
end

alterparam vt=0.25
reset
* the first dc point can fail to converge; retry from a slightly different start
dc Vfbs 0.2800 0.22 -1e-4
let tk = -1
meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
if tk < 0
  dc Vfbs 0.2813 0.22 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.2826 0.22 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.2839 0.22 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
let vr = -1
meas dc vr find v(vthr) at=0.25 > /dev/null
* rail and V_fb currents with V_fb held 1 mV above and 1 mV below the trip point (stable states; the
* unstable dc solution exactly at the flip is not a state the circuit rests in)
let tka = tk+1e-3
let tkb = tk-1e-3
* no trip (tk = -1) leaves these at 0 and prints none of them
let ira = 0
let irb = 0
let ifa = 0
let ifb = 0
meas dc ira find i(Vra) at=tka > /dev/null
meas dc irb find i(Vra) at=tkb > /dev/null
meas dc ifa find i(Vfbs) at=tka > /dev/null
meas dc ifb find i(Vfbs) at=tkb > /dev/null
let e = 1000*(tk-vr)
let ira = -1e6*ira
let irb = -1e6*irb
let ifa = abs(1e9*ifa)
let ifb = abs(1e9*ifb)
if tk > 0
  echo "trip250_mv = $&e"
  echo "i_rail_trip_above_ua = $&ira"
  echo "i_rail_trip_below_ua = $&irb"
  echo "i_fb_trip_above_na = $&ifa"
  echo "i_fb_trip_below_na = $&ifb"
else
  echo "no trip found at the 250 mV tap"
end

alterparam vt=0.45
reset
* the first dc point can fail to converge; retry from a slightly different start
dc Vfbs 0.4800 0.42 -1e-4
let tk = -1
meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
if tk < 0
  dc Vfbs 0.4813 0.42 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.4826 0.42 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
if tk < 0
  dc Vfbs 0.4839 0.42 -1e-4
  let tk = -1
  meas dc tk when v(ok_r)=v(ph) cross=last > /dev/null
end
let vr = -1
meas dc vr find v(vthr) at=0.45 > /dev/null
let e = 1000*(tk-vr)
if tk > 0
  echo "trip450_mv = $&e"
else
  echo "no trip found at the 450 mV tap"
end

* ======== (2) code 5 transient ========
alterparam vt=0.25
alterparam vfbdis=0.25
alterparam vfben=0.3
alterparam runs=1
alterparam dip=0
alterparam ten=10u
reset
tran 2n 21.6u 0 2n
let ten_ = -1
let trdy = -1
meas tran ten_ when v(en_r)=v(ph) rise=1 > /dev/null
meas tran trdy when v(rdy_r)=v(ph) rise=1 > /dev/null
let t_rdy = 1e9*(trdy-ten_)
if trdy > ten_
  if ten_ > 0
    echo "t_rdy_ns = $&t_rdy"
  end
end
* Vg settled: last time Vg - vth is more than 2 mV off its value 2 us after enable (Vg referred to the
* tap, whose own slow drift with the clamp current is common to both sides and does not move the trip)
let vgs = v(x1.vg) - v(vth)
let vgf = 0
meas tran vgf find vgs at=12u > /dev/null
let dvg = vgs - vgf
let th = 10u
let tl = 10u
meas tran th when dvg=2m cross=last from=10u to=12u > /dev/null
meas tran tl when dvg=-2m cross=last from=10u to=12u > /dev/null
let tvg = th
if tl > th
  let tvg = tl
end
let t_vg = 1e9*(tvg-ten_)
if ten_ > 0
  echo "t_vg_ns = $&t_vg"
end
* disabled currents (V_fb at vrail at 4.5 us, at 0.25 V at 8.5 us)
meas tran ird1 avg i(Vra) from=4.4u to=4.9u > /dev/null
meas tran ifd1 avg i(Vfbs) from=4.4u to=4.9u > /dev/null
meas tran ird2 avg i(Vra) from=8.4u to=8.9u > /dev/null
meas tran ifd2 avg i(Vfbs) from=8.4u to=8.9u > /dev/null
let a = -1e9*ird1
let b = abs(1e9*ifd1)
let c = -1e9*ird2
let d = abs(1e9*ifd2)
echo "i_rail_dis_na = $&a"
echo "i_fb_dis_na = $&b"
echo "i_rail_dis_fb250_na = $&c"
echo "i_fb_dis_fb250_na = $&d"
* enabled currents, V_fb = vrail (t0+2.5u .. t0+2.9u) and V_fb = vth+50 mV (t0+1.5u .. t0+1.9u)
meas tran ire avg i(Vra) from=14.5u to=14.9u > /dev/null
meas tran ife avg i(Vfbs) from=14.5u to=14.9u > /dev/null
meas tran ire2 avg i(Vra) from=13.5u to=13.9u > /dev/null
meas tran ife2 avg i(Vfbs) from=13.5u to=13.9u > /dev/null
let a = -1e6*ire
let b = abs(1e9*ife)
let c = -1e6*ire2
let d = abs(1e9*ife2)
echo "i_rail_ua = $&a"
echo "i_fb_vrail_na = $&b"
echo "i_rail_ok_ua = $&c"
echo "i_fb_ok_na = $&d"
* step delays: from V_fb crossing the tap to ok_r crossing vrail/2; each window opens 10 ns before
* its edge, as a crossing at the window's first point is not found
let dv = v(vfb) - v(vth)
let r1 = -1
let r2 = -1
let cx = -1
meas tran cx when dv=0 fall=1 from=11.99u > /dev/null
meas tran r1 when v(ok_r)=v(ph) fall=1 from=11.99u > /dev/null
let dly_fall_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_fall_ns = $&dly_fall_ns"
end
meas tran cx when dv=0 rise=1 from=12.99u > /dev/null
meas tran r1 when v(ok_r)=v(ph) rise=1 from=12.99u > /dev/null
let dly_rise_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_rise_ns = $&dly_rise_ns"
end
meas tran cx when dv=0 fall=1 from=14.99u > /dev/null
meas tran r1 when v(ok_r)=v(ph) fall=1 from=14.99u > /dev/null
let dly_fall_rail_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_fall_rail_ns = $&dly_fall_rail_ns"
end
meas tran cx when dv=0 rise=1 from=15.99u > /dev/null
meas tran r1 when v(ok_r)=v(ph) rise=1 from=15.99u > /dev/null
let dly_rise_rail_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_rise_rail_ns = $&dly_rise_rail_ns"
end
meas tran cx when dv=0 fall=1 from=18.49u > /dev/null
meas tran r1 when v(ok_r)=v(ph) fall=1 from=18.49u > /dev/null
let dly_fall10_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_fall10_ns = $&dly_fall10_ns"
end
meas tran cx when dv=0 rise=1 from=19.99u > /dev/null
meas tran r1 when v(ok_r)=v(ph) rise=1 from=19.99u > /dev/null
let dly_rise10_ns = 1e9*(r1-cx)
if r1 > cx
  echo "dly_rise10_ns = $&dly_rise10_ns"
end

* ======== (3) code 15, V_fb = 400 mV (fail), 1 ms disabled, then enable ========
alterparam vt=0.45
alterparam vfbdis=0.4
alterparam vfben=0.4
alterparam runs=0
alterparam ten=1010u
reset
tran 2n 1011.5u 0 100n
let ten_ = -1
let trdy = -1
let tfl = -1
meas tran ten_ when v(en_r)=v(ph) rise=1 > /dev/null
meas tran trdy when v(rdy_r)=v(ph) rise=1 > /dev/null
meas tran tfl when v(ok_r)=v(ph) fall=last > /dev/null
let t_rdy = 1e9*(trdy-ten_)
let t_fl = 1e9*(tfl-ten_)
if ten_ > 0
  if trdy > ten_
    echo "t_rdy_c15_ns = $&t_rdy"
  end
  if tfl > ten_
    echo "t_fail_c15_ns = $&t_fl"
  else
    echo "ok_r did not fall after enable at code 15, V_fb 400 mV"
  end
end

* ======== (4) rail-good: 0.1 V/us ramp 3.3 -> 1.3 -> 3.3 V, then 3.3 -> 1.5 V in 1 us; V_fb 0.8 V ========
alterparam vt=0.25
alterparam vfbdis=0.8
alterparam vfben=0.8
alterparam runs=0
alterparam ten=10u
alterparam dip=1
reset
tran 5n 66u 0 20n
let d = v(x1.bad) - v(vrail)/2
let dk = v(ok_r) - v(vrail)/2
let rgf = -1
let rgr = -1
let tbd = -1
let tok = -1
let t16 = -1
meas tran rgf find v(vrail) when d=0 rise=1 from=16u to=36u > /dev/null
meas tran rgr find v(vrail) when d=0 fall=1 from=36u to=60u > /dev/null
meas tran tbd when d=0 rise=1 from=60u > /dev/null
meas tran tok when dk=0 fall=1 from=60u > /dev/null
meas tran t16 when v(vrail)=1.6 fall=1 from=60u > /dev/null
meas tran rdymin min v(rdy_r) from=13u to=60u > /dev/null
meas tran vrmin min v(vr0) from=13u to=60u > /dev/null
let rdyr = rdymin/vrmin
if rgf > 0
  echo "rg_fall_v = $&rgf"
else
  echo "rail-good did not go bad on the falling ramp"
end
if rgr > 0
  echo "rg_rise_v = $&rgr"
  let hy = 1000*(rgr-rgf)
  echo "rg_hyst_mv = $&hy"
else
  echo "rail-good did not come back on the rising ramp"
end
if tbd > 60u
  let a = 1e9*(tbd-60u)
  let b = 1e9*(tbd-t16)
  echo "t_rg_bad_drop_ns = $&a"
  echo "t_rg_bad_1v6_ns = $&b"
else
  echo "rail-good did not go bad after the drop to 1.5 V"
end
if tok > 60u
  let a = 1e9*(tok-60u)
  echo "t_ok_low_drop_ns = $&a"
end
echo "rdy_min_over_rail = $&rdyr"

* ======== (5) rail-good divider: operating points at 1.6 V and 3.3 V ========
* The stack's smallest current (bottom element) at 1.6 V must stand well above the simulator's own
* shunts (rshunt and gmin, about 0.6 pA at the tap), and the tap must keep its DC level with a 6 pA
* leak on it (ten times the shunt, far above the junction leakage). At 3.3 V the feed caps the stack.
* Each point ends a sweep of vref from 0.5 V: a plain op at 1.6 V sits on the detector's threshold
* and fell back to a transient op that left the rail at 0 V.
alterparam dip=0
alterparam vrail=1.6
reset
save v(x1.rt) v(x1.st) i(Vbot)
dc v.xref.vref 0.5 0.6 0.01
let k = length(v(x1.rt))-1
let rgi = 1e12*i(Vbot)[k]
let rge = 1000*(v(x1.rt)[k]-0.375*v(x1.st)[k])
let rt0 = v(x1.rt)[k]
set rt0 = "$&rt0"
set rgi = "$&rgi"
set rge = "$&rge"
alter Ilk dc = 6p
save v(x1.rt)
dc v.xref.vref 0.5 0.6 0.01
let k = length(v(x1.rt))-1
let rgl = 1000*($rt0 - v(x1.rt)[k])
let rgi = $rgi
let rge = $rge
echo "rg_stack_pa = $&rgi"
echo "rg_tap_err_mv = $&rge"
echo "rg_leak_mv = $&rgl"
alter Ilk dc = 0
alterparam vrail=3.3
reset
save i(Vtop)
dc v.xref.vref 0.5 0.6 0.01
let k = length(i(Vtop))-1
let p1 = 3.3e9*i(Vtop)[k]
echo "rg_stack_nw = $&p1"
.endc
.end
