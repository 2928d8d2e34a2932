* blk_rect: the bench rectifier part (daub_rect) under the channel scenario, transistor level (schematic).
* One rail feeds two channels: electrode 50 kOhm + sink and 30 kOhm + sink (daub_sink, code 6 = 50 uA),
* both sinks on from 5 to 25 us (on from a 1.2 V source through 1 kOhm, 2 ns edges). Prints:
*   vrail_pre   rail before the pulse (mean over 4.0..4.9 us)
*   vrail_min   lowest rail during the pulse
*   t_cross_us  first time the 50 kOhm channel's V_fb (= vrail - 2.5 V) is below 200 mV (250 - 50 mV)
*   vfb30_min   lowest V_fb of the 30 kOhm channel during the pulse (after the sink's turn-on edge)
*   ripple_mv   carrier ripple on the rail, peak to peak over two carrier cycles at 10 us
*   vrail_rec   rail 5 us after the pulse (recovering)
Vd vdd 0 {vdd}
Von son 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0)
Ron son on 1k
Vhi shi 0 {vdd}
Rhi shi hi 1k
Rlo lo 0 1k
XRECT vrail 0 daub_rect
R50 vrail vfb50 50k                             ; electrode (tissue), 50 kOhm
R30 vrail vfb30 30k                             ; electrode (tissue), 30 kOhm
XS50 vfb50 0 vdd on lo hi hi lo daub_sink       ; code 6 = 0110 (c0 c1 c2 c3): 50 uA
XS30 vfb30 0 vdd on lo hi hi lo daub_sink
.include benches/parts/sink.spice
.include benches/parts/rect.spice
.control
* measures go to /dev/null: only the echoed lines are figures
save v(vrail) v(vfb50) v(vfb30)
tran 1n 30u 0 2n
meas tran vpre avg v(vrail) from=4u to=4.9u > /dev/null
meas tran vmin min v(vrail) from=5u to=25u > /dev/null
meas tran tx when v(vfb50)=0.2 fall=1 from=5.5u > /dev/null
meas tran v30 min v(vfb30) from=5.5u to=25u > /dev/null
meas tran rmx max v(vrail) from=10u to=10.1475u > /dev/null
meas tran rmn min v(vrail) from=10u to=10.1475u > /dev/null
meas tran vrec avg v(vrail) from=29.5u to=30u > /dev/null
let txu = tx*1e6
let rip = (rmx - rmn)*1000
echo "vrail_pre = $&vpre"
echo "vrail_min = $&vmin"
echo "t_cross_us = $&txu"
echo "vfb30_min = $&v30"
echo "ripple_mv = $&rip"
echo "vrail_rec = $&vrec"
.endc
.end
