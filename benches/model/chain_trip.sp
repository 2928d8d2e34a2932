* ==========================================================================================
* chain_trip.sp  comparator chain's trip at one code, for the model's fit
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner, the cells and the parameters
* b0..b3 (code bits) and vtap (that code's unloaded tap) ahead of this. V_fb falls at 2 mV/us, as in
* the trip bench, from vtap + 20 mV at 6 us to vtap - 20 mV at 26 us.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/chain.spice

* ---- supplies, enable and code ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vc0   c0    0 pwl(0 0 1u {b0*vdd})
Vc1   c1    0 pwl(0 0 1u {b1*vdd})
Vc2   c2    0 pwl(0 0 1u {b2*vdd})
Vc3   c3    0 pwl(0 0 1u {b3*vdd})

* ---- V_fb behind the sink node's 10 kOhm ----
Vf    f     0 pwl(0 0 1u {vrail} 3u {vrail} 3.01u {vtap+0.02} 6u {vtap+0.02} 26u {vtap-0.02})
Rf    f     vfb 10k
Cf    vfb   0   100f
Xc    vrail vdd vdd vfb c0 c1 c2 c3 ok rdy daub_chain

* trtol 1, as in the trip bench: the drawn comparator stopped some runs at the decision
.options trtol=1
.control
save v(vdd) v(vfb) v(ok)
tran 10n 26u 0 100n
let t_last = time[length(time)-1]
if t_last < 26e-6*0.999
  echo "chain_trip: the transient stopped at $&t_last s, before 26e-6 s"
  quit 1
end
let half = maximum(v(vdd))/2
let ok_start = -1
meas tran ok_start find v(ok) at=6u > /dev/null
if ok_start < half
  echo "chain_trip: ok low before the ramp"
  quit 1
end
let trip = -1
meas tran trip find v(vfb) when v(ok)=$&half fall=1 td=6u > /dev/null
if trip < 0
  echo "chain_trip: no trip found"
  quit 1
end
echo "trip_v = $&trip"
.endc
