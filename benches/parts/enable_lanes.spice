* ==========================================================================================
* enable_lanes.spice  six monitors enabled after a disabled hold
* ==========================================================================================
* Codes 0 and 15, each with V_fb held at vth + 50 mV (flag must stay 0), at vth - 50 mV (flag must
* rise) and falling from vrail to vth + 50 mV over 300 ns as en rises. The including deck sets tdis,
* the time disabled before en rises. valid_ns is the time after en of the last wrong flag level.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
.param ten={tdis+2u}
.csparam t_stop={tdis+7u}
.csparam t_max={max(tdis/500, 200n)}

* ---- supplies and logic ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Vrail vrail 0 pwl(0 0 1u {vrail})
* Breakpoints every 0.2 us through start-up hold the step down while the supplies settle: with 2 us
* steps the 1 ms run at fast, 3.3 V stopped at 1.7 us ("timestep too small" on V_fb).
Vbrk  brk   0 pwl(0 0 1.2u 0 1.4u 0 1.6u 0 1.8u 0 2.0u 0 2.2u 0 2.4u 0 2.6u 0 2.8u 0 3.0u 0 3.5u 0 4u 0 5u 0)
Rbrk  brk   0 1k
* trtol 1: the kit pnp in the POR stopped the 1 ms run at fast, 3.3 V at 0.89 us, as in the POR's own
* bench.
.options trtol=1
Ven   en_s  0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
Vten  tenn  0 {ten}
Vlo   lo_s  0 0
Vhi   hi_s  0 pwl(0 0 1u {vdd})

* ---- V_fb behind the sink node's 10 kOhm; the falling cases follow the rail, then fall at en ----
Vf0a  f0a 0 pwl(0 0 1u 0.200)
Vf0b  f0b 0 pwl(0 0 1u 0.100)
Vf0c  f0c 0 pwl(0 0 1u {vrail} {ten} {vrail} {ten+300n} 0.200)
Vf15a f15a 0 pwl(0 0 1u 0.500)
Vf15b f15b 0 pwl(0 0 1u 0.400)
Vf15c f15c 0 pwl(0 0 1u {vrail} {ten} {vrail} {ten+300n} 0.500)
R0a   f0a  vfb0a  10k
R0b   f0b  vfb0b  10k
R0c   f0c  vfb0c  10k
R15a  f15a vfb15a 10k
R15b  f15b vfb15b 10k
R15c  f15c vfb15c 10k

* ---- six monitors ----
X0a  vrail vdd vdd_por vfb0a  at0a  en_s lo_s lo_s lo_s lo_s lo_s flag0a  pn0a  daub_fix
X0b  vrail vdd vdd_por vfb0b  at0b  en_s lo_s lo_s lo_s lo_s lo_s flag0b  pn0b  daub_fix
X0c  vrail vdd vdd_por vfb0c  at0c  en_s lo_s lo_s lo_s lo_s lo_s flag0c  pn0c  daub_fix
X15a vrail vdd vdd_por vfb15a at15a en_s lo_s hi_s hi_s hi_s hi_s flag15a pn15a daub_fix
X15b vrail vdd vdd_por vfb15b at15b en_s lo_s hi_s hi_s hi_s hi_s flag15b pn15b daub_fix
X15c vrail vdd vdd_por vfb15c at15c en_s lo_s hi_s hi_s hi_s hi_s flag15c pn15c daub_fix
Ra0a  at0a  0 10Meg
Ra0b  at0b  0 10Meg
Ra0c  at0c  0 10Meg
Ra15a at15a 0 10Meg
Ra15b at15b 0 10Meg
Ra15c at15c 0 10Meg

* No KLU: with it ngspice stopped in the enable glue gate ("timestep too small") just after en rose.
* The maximum step is a five-hundredth of the disabled hold (at least 200 ns): nothing moves then,
* and the edges after en set their own steps.
.control
save v(vdd) v(tenn) v(flag0a) v(flag0b) v(flag0c) v(flag15a) v(flag15b) v(flag15c)
tran 1n $&t_stop 0 $&t_max
let t_last = time[length(time)-1]
if t_last < t_stop*0.999
  echo "enable: the transient stopped at $&t_last s, before $&t_stop s"
  quit 1
end
let t_en = v(tenn)[0]
let vh = v(vdd)[length(v(vdd))-1]/2
let after = time gt t_en

* last wrong time: high where 0 is right, low where 1 is right
let w0a  = maximum(after * (v(flag0a)  gt vh) * (time - t_en))
let w0b  = maximum(after * (v(flag0b)  lt vh) * (time - t_en))
let w0c  = maximum(after * (v(flag0c)  gt vh) * (time - t_en))
let w15a = maximum(after * (v(flag15a) gt vh) * (time - t_en))
let w15b = maximum(after * (v(flag15b) lt vh) * (time - t_en))
let w15c = maximum(after * (v(flag15c) gt vh) * (time - t_en))

* a flag high anywhere while disabled is also wrong: it counts as the whole window
let before = (time gt 2u) * (time lt t_en)
let pre = maximum(before * ((v(flag0a) gt vh) + (v(flag0b) gt vh) + (v(flag0c) gt vh) + (v(flag15a) gt vh) + (v(flag15b) gt vh) + (v(flag15c) gt vh)))
compose ws values $&w0a $&w0b $&w0c $&w15a $&w15b $&w15c
let worst = maximum(ws)
if pre > 0
  let worst = 5e-6
end
let vns = worst*1e9
echo "valid_ns = $&vns"
let c0a = w0a*1e9
let c0b = w0b*1e9
let c0c = w0c*1e9
let c15a = w15a*1e9
let c15b = w15b*1e9
let c15c = w15c*1e9
echo "cases: code0 +50 mV $&c0a, -50 mV $&c0b, falling $&c0c; code15 +50 mV $&c15a, -50 mV $&c15b, falling $&c15c (ns)"
.endc
