* ==========================================================================================
* por.sp  POR release and re-assert on a supply ramp
* ==========================================================================================
.param tramp=1e-5

* ---- supply: up in tramp, held for tramp, down in tramp ----
Vtr      ptr      0        {tramp}                       ; .control reads tramp here
Vs       s        0        pwl(0 0 {tramp} {vdd} {2*tramp} {vdd} {3*tramp} 0)
Rs       s        vdd_por  100

* ---- the block and its next stage (en_i = en AND por_n) ----
XPOR     vdd_por  0        por_n    daub_por
XAND     gated    por_n    en       vdd_por  0 sg13g2_and2_1
Ven      en       0        0

* The kit pnp's base resistance depends on its current (irb is 1 fA), and on the 1 ms ramp the
* step control gave up at the comparator's edge in about one run in a hundred. A tighter
* truncation tolerance and a step of at most tramp/8000 keep every run to its end.
.options trtol=1

.control
op
* the op plot's vectors vanish with the transient: keep the times as strings
let ts  = v(ptr)/8000
let te  = 3*v(ptr)
let ti1 = 1.4*v(ptr)
let ti2 = 1.9*v(ptr)
let tr1 = v(ptr)
let tr2 = 2*v(ptr)
set ts  = "$&ts"
set te  = "$&te"
set ti1 = "$&ti1"
set ti2 = "$&ti2"
set tr1 = "$&tr1"
set tr2 = "$&tr2"

set wr_singlescale
set wr_vecnames
save v(vdd_por) v(por_n) i(Vs)
tran $ts $te 0 $ts

* ---- the run must reach its end ----
let t_last = time[length(time)-1]
let t_want = 0.999*$te
if t_last < t_want
  echo "error: the transient stopped at $&t_last s, before $te s"
  quit 1
end

* ---- waveforms for the datasheet ----
wrdata por.dat v(vdd_por) v(por_n)

* ---- release on the rising ramp ----
* Searched from 0.05 V, since no logic level exists below. A por_n already above vdd_por/2 there
* is a glitch and counts as a release at 0.05 V.
let dpn = v(por_n) - 0.5*v(vdd_por)
let tv005 = -1
let trel = -1
meas tran tv005 when v(vdd_por)=0.05 rise=1 > /dev/null
if tv005 < 0
  echo "error: vdd_por never reached 0.05 V"
  quit 1
end
set tv005 = "$&tv005"
meas tran d005 find dpn at=$tv005 > /dev/null
meas tran trel when dpn=0 rise=1 from=$tv005 > /dev/null
if d005 > 0
  let rel = 0.05
  let trel = $tv005
else
  if trel < 0
    echo "error: por_n never released"
    quit 1
  end
  if trel > $tr1
    echo "error: por_n released only after the rising ramp"
    quit 1
  end
  set trel = "$&trel"
  meas tran rel find v(vdd_por) at=$trel > /dev/null
end
set trel = "$&trel"
echo "rel_v = $&rel"

* ---- re-assert on the falling ramp ----
* A fall while the supply is held is a false reset and leaves no figure.
let tfal = -1
meas tran tfal when dpn=0 fall=1 from=$trel > /dev/null
if tfal < 0
  echo "error: por_n never fell again"
  quit 1
end
if tfal < $tr2
  echo "error: por_n fell while vdd_por was held"
  quit 1
end
set tfal = "$&tfal"
meas tran fal find v(vdd_por) at=$tfal > /dev/null

* ---- supply current, released and settled ----
meas tran iavg avg i(Vs) from=$ti1 to=$ti2 > /dev/null
let iua = -iavg*1e6

echo "fall_v = $&fal"
echo "i_por_ua = $&iua"
.endc
.end
