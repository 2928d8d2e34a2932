* ==========================================================================================
* blk_sink.sp  bench sink at codes 6, 0 and 15
* ==========================================================================================
Vpr pr 0 {vdd}                                  ; .control reads {vdd} here
* ---- supplies and logic ----
Vd vdd 0 {vdd}
* on is high at t = 0, so that the operating point and the DC sweep see the sink on.
Von son 0 pwl(0 {vdd} 200n {vdd} 202n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0)
Ron son on 1k
Vhi shi 0 {vdd}
Rhi shi hi 1k
Rlo lo 0 1k
* ---- codes 6, 0 and 15 (50, 20 and 95 uA) on one drain source ----
Vo vo 0 1
Va6 vo o6 0
Va0 vo o0 0
Va15 vo o15 0
XS6 o6 0 vdd on lo hi hi lo daub_sink           ; code 6 = 0110 (c0 c1 c2 c3)
XS0 o0 0 vdd on lo lo lo lo daub_sink           ; code 0
XS15 o15 0 vdd on hi hi hi hi daub_sink         ; code 15
.include benches/parts/sink.spice
.control
* ---- currents at 1 V ----
op
let i6 = i(Va6)*1e6
let i0 = i(Va0)*1e6
let i15 = i(Va15)*1e6
echo "i_ua = $&i6"
echo "i0_ua = $&i0"
echo "i15_ua = $&i15"
set i6ref = "$&i6"
* ---- knee: 95 % of the current at 1 V ----
dc Vo 0 1.2 0.005
let i6v = i(Va6)*1e6
let lim = 0.95*$i6ref
meas dc vk when i6v=lim cross=1 > /dev/null
let kmv = vk*1000
echo "knee_mv = $&kmv"
* ---- on to 90 %, off to 10 % ----
tran 0.5n 2.5u
let i6t = i(Va6)*1e6
let hi90 = 0.9*$i6ref
let lo10 = 0.1*$i6ref
let vh = v(pr)[0]/2
meas tran tonr when v(on)=vh rise=1 > /dev/null
meas tran ti90 when i6t=hi90 rise=1 from=tonr > /dev/null
meas tran tonf when v(on)=vh fall=1 from=1.5u > /dev/null
meas tran ti10 when i6t=lo10 fall=1 from=tonf > /dev/null
let ton = (ti90 - tonr)*1e9
let toff = (ti10 - tonf)*1e9
echo "ton_ns = $&ton"
echo "toff_ns = $&toff"
.endc
.end
