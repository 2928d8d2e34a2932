* ==========================================================================================
* blk_rect.sp  bench rectifier under the channel scenario
* ==========================================================================================
* The mid-pulse crossing is taken on whichever channel still had its headroom 0.5 us into the pulse:
* the 50 kOhm channel on a 3.3 V rail, the 30 kOhm channel on a 1.8 V rail, where the 50 kOhm channel is
* starved from the onset.
.include benches/parts/sink.spice
.include benches/parts/rect.spice

* ---- supplies and logic ----
Vd   vdd 0 {vdd}
Von  son 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0)
Ron  son on 1k
Vhi  shi 0 {vdd}
Rhi  shi hi 1k
Rlo  lo  0 1k

* ---- rail and two channels, code 6 (50 uA) ----
XRECT vrail 0 daub_rect level={vrail}
R50   vrail vfb50 50k
R30   vrail vfb30 30k
Vm30  vfb30 d30 0
XS50  vfb50 0 vdd on lo hi hi lo daub_sink
XS30  d30   0 vdd on lo hi hi lo daub_sink

.control
save v(vrail) v(vfb50) v(vfb30) i(Vm30)
tran 1n 30u 0 2n
let t_last = time[length(time)-1]
if t_last < 30e-6*0.999
  echo "blk_rect: the transient stopped at $&t_last s, before 30e-6 s"
  quit 1
end

* ---- rail ----
meas tran vpre avg v(vrail) from=4u to=4.9u > /dev/null
meas tran vmin min v(vrail) from=5u to=25u > /dev/null
meas tran rmx max v(vrail) from=10u to=10.1475u > /dev/null
meas tran rmn min v(vrail) from=10u to=10.1475u > /dev/null
meas tran vrec avg v(vrail) from=29.5u to=30u > /dev/null
let ripple_mv = (rmx - rmn)*1000
echo "vrail_pre = $&vpre"
echo "vrail_min = $&vmin"
echo "ripple_mv = $&ripple_mv"
echo "vrail_rec = $&vrec"

* ---- channels at the onset, the sink's current, the 30 kOhm channel's lowest V_fb ----
meas tran v50on min v(vfb50) from=5.5u to=5.6u > /dev/null
meas tran v30on min v(vfb30) from=5.5u to=5.6u > /dev/null
meas tran i30 avg i(Vm30) from=5.5u to=6.5u > /dev/null
meas tran v30 min v(vfb30) from=5.5u to=25u > /dev/null
let i_sink_ua = i30*1e6
echo "vfb50_onset = $&v50on"
echo "vfb30_onset = $&v30on"
echo "i_sink_ua = $&i_sink_ua"
echo "vfb30_min = $&v30"

* ---- mid-pulse crossing of 200 mV (vth - 50 mV at code 5) ----
let tx = 1
if v50on > 0.3
  let t50 = -1
  meas tran t50 when v(vfb50)=0.2 fall=1 from=5.5u to=25u > /dev/null
  if t50 > 0
    let tx = t50
  end
end
if v30on > 0.3
  let t30 = -1
  meas tran t30 when v(vfb30)=0.2 fall=1 from=5.5u to=25u > /dev/null
  if t30 > 0 and t30 < tx
    let tx = t30
  end
end
if tx = 1
  echo "blk_rect: no channel with headroom at the onset crossed 200 mV in the pulse"
  quit 1
end
let t_cross_us = tx*1e6
echo "t_cross_us = $&t_cross_us"
.endc
.end
