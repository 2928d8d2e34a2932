* ==========================================================================================
* blk_rg.sp  daub_cmp rail-good at 1.8 V and at 1.5 V
* ==========================================================================================
* en_r follows the rail, as daub_lsup's output does. V_fb sits well above the tap, so ok_r reads
* the rail-good decision alone.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

* ---- rail: 1.8 V, down to 1.5 V, back to 1.8 V; 0.15 V/us between the holds ----
Vra   vr0 0 pwl(0 0 1u 1.8 10u 1.8 12u 1.5 20u 1.5 22u 1.8 30u 1.8)
Rra   vr0 vrail 10
Ven   en 0 pwl(0 0 2u 0 2.005u 1.8 10u 1.8 12u 1.5 20u 1.5 22u 1.8 30u 1.8)
Venb  enb 0 pwl(0 0 1u 1.8 2u 1.8 2.005u 0)
Renr  en en_r 1k
Renb  enb enb_r 1k

* ---- bias, tap (250 mV behind 45 kOhm) and V_fb ----
XMST  vbn 0 daub_vbn_master
XREF  vref 0 daub_vref_src
XRT   vref vth 0 rppd w=0.5u l=204u
XRB   vth 0 0 rppd w=0.5u l=145.6u
Vfbs  vfbs 0 0.8
Rfb   vfbs vfb 1k

Cok   ok_r 0 3f
Crd   rdy_r 0 3f
X1    vrail 0 vfb vth vbn en_r enb_r ok_r rdy_r vref daub_cmp

.control
save v(vrail) v(ok_r)
tran 5n 30u 0 20n
let t_last = time[length(time)-1]
if t_last < 30e-6*0.999
  echo "blk_rg: the transient stopped at $&t_last s, before 30e-6 s"
  quit 1
end

* good (ok_r high) at 1.8 V before and after the dip, bad (ok_r low) at 1.5 V
let g1 = 0
let b1 = 0
let g2 = 0
meas tran g1 find v(ok_r) at=9.5u > /dev/null
meas tran b1 find v(ok_r) at=19.5u > /dev/null
meas tran g2 find v(ok_r) at=29.5u > /dev/null
let errs = (g1 lt 0.9) + (b1 gt 0.9) + (g2 lt 0.9)
echo "rg_errors = $&errs"

* where the decisions fell on the 0.15 V/us ramps (or 1.5 and 1.8 V if during a hold)
if errs = 0
  meas tran vf find v(vrail) when v(ok_r)=0.9 fall=1 from=10u > /dev/null
  meas tran vr find v(vrail) when v(ok_r)=0.9 rise=1 from=20u > /dev/null
  echo "rg_fall_v = $&vf"
  echo "rg_rise_v = $&vr"
end
.endc
.end
