* por: daub_por on its own supply pin (vdd_por), schematic; the specification's POR rows.
* vdd_por ramps 0 -> {vdd} in {tramp} from a source with 100 Ohm, holds for {tramp}, then falls to 0 in
* {tramp}. por_n drives an sg13g2_and2_1 input (it gates en and test at the top level), the gate powered
* from the same pin. Prints:
*   rel_v    vdd_por when por_n first rises through vdd_por/2 on the rising ramp (glitch-free: the first
*            crossing counts, searched from vdd_por = 0.05 V, below which no logic level exists)
*   fall_v   vdd_por when por_n falls through vdd_por/2 on the falling ramp
*   i_por_ua supply current with vdd_por settled (not a locked figure)
.param tramp=1e-5
Vpr pr 0 {vdd}                                   ; .control reads {vdd} and {tramp} from these nodes
Vtr ptr 0 {tramp}
Vs s 0 pwl(0 0 {tramp} {vdd} {2*tramp} {vdd} {3*tramp} 0)
Rs s vdd_por 100                                 ; source impedance of the supply
XPOR vdd_por 0 por_n daub_por
XAND gated por_n en vdd_por 0 sg13g2_and2_1      ; the next stage: en_i = en AND por_n
Ven en 0 0
.control
op
* the op plot's vectors vanish with the transient: keep the times as strings
let ts = v(ptr)/4000
let te = 3*v(ptr)
let ti1 = 1.4*v(ptr)
let ti2 = 1.9*v(ptr)
let tr1 = v(ptr)
set ts = "$&ts"
set te = "$&te"
set ti1 = "$&ti1"
set ti2 = "$&ti2"
set tr1 = "$&tr1"
save v(vdd_por) v(por_n) i(Vs)
tran $ts $te 0 $ts
let dpn = v(por_n) - 0.5*v(vdd_por)
meas tran tv005 when v(vdd_por)=0.05 rise=1 > /dev/null
meas tran trel when dpn=0 rise=1 from=tv005 > /dev/null
meas tran rel find v(vdd_por) at=trel > /dev/null
* a por_n already above vdd_por/2 at 0.05 V is a glitch: report that supply as the release
meas tran d005 find dpn at=tv005 > /dev/null
if d005 > 0
  let rel = 0.05
end
meas tran tfal when dpn=0 fall=1 from=$tr1 > /dev/null
meas tran fal find v(vdd_por) at=tfal > /dev/null
meas tran iavg avg i(Vs) from=$ti1 to=$ti2 > /dev/null
if trel < $tr1
  echo "rel_v = $&rel"
else
  echo "error: por_n never released on the rising ramp"
end
echo "fall_v = $&fal"
let iua = -iavg*1e6
echo "i_por_ua = $&iua"
.endc
.end
