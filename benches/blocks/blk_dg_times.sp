* ==========================================================================================
* blk_dg_times.sp  deglitcher ignore and assert times, for mismatch samples
* ==========================================================================================
* Pulse widths are taken at the deglitcher's own ok pin, after the down-shifter's output stage, so the
* figure follows each sample's edges and not only the 2 ns step of the stimulus.

Vpr pr 0 {vdd}

* ---- supplies and drivers ----
Vd   vd   0 pwl(0 0 200n {vdd})
Vdrv vdrv 0 pwl(0 0 200n {vdd})
.subckt drv in out vdrv
Rs in g1 5k
X1 g2 g1 vdrv 0 sg13g2_inv_1
X2 out g2 vdrv 0 sg13g2_inv_1
.ends drv

* ---- stimulus ----
* en at 0.3 us, rdy at 0.5 us (the start-up blank ends), ok from 0.52 us; pulse k starts at 1 + 0.25k us
Ven sen 0 pwl(0 0 300n 0 302n {vdd})
Vrd srd 0 pwl(0 0 500n 0 502n {vdd})
Vok sok 0 pwl(0 0 520n 0 522n {vdd}
+ 1000n {vdd} 1002n 0 1030n 0 1032n {vdd}
+ 1250n {vdd} 1252n 0 1282n 0 1284n {vdd}
+ 1500n {vdd} 1502n 0 1534n 0 1536n {vdd}
+ 1750n {vdd} 1752n 0 1786n 0 1788n {vdd}
+ 2000n {vdd} 2002n 0 2038n 0 2040n {vdd}
+ 2250n {vdd} 2252n 0 2290n 0 2292n {vdd}
+ 2500n {vdd} 2502n 0 2542n 0 2544n {vdd}
+ 2750n {vdd} 2752n 0 2794n 0 2796n {vdd}
+ 3000n {vdd} 3002n 0 3046n 0 3048n {vdd}
+ 3250n {vdd} 3252n 0 3298n 0 3300n {vdd}
+ 3500n {vdd} 3502n 0 3550n 0 3552n {vdd}
+ 3750n {vdd} 3752n 0 3802n 0 3804n {vdd}
+ 4000n {vdd} 4002n 0 4054n 0 4056n {vdd}
+ 4250n {vdd} 4252n 0 4306n 0 4308n {vdd}
+ 4500n {vdd} 4502n 0 4558n 0 4560n {vdd}
+ 4750n {vdd} 4752n 0 4810n 0 4812n {vdd}
+ 5000n {vdd} 5002n 0 5062n 0 5064n {vdd}
+ 5250n {vdd} 5252n 0 5314n 0 5316n {vdd}
+ 5500n {vdd} 5502n 0 5566n 0 5568n {vdd}
+ 5750n {vdd} 5752n 0 5818n 0 5820n {vdd}
+ 6000n {vdd} 6002n 0 6070n 0 6072n {vdd}
+ 6250n {vdd} 6252n 0 6322n 0 6324n {vdd}
+ 6500n {vdd} 6502n 0 6574n 0 6576n {vdd}
+ 6750n {vdd} 6752n 0 6826n 0 6828n {vdd}
+ 7000n {vdd} 7002n 0 7078n 0 7080n {vdd}
+ 7250n {vdd} 7252n 0 7330n 0 7332n {vdd}
+ 8000n {vdd} 8002n 0 8600n 0 8602n {vdd})
XD1 sen en vdrv drv
XD2 srd rdy vdrv drv
XD3 sok ok vdrv drv

* ---- deglitcher and its output pin ----
XDG vd 0 ok rdy en flag daub_dg
CL flag 0 20f

.control
save v(pr) v(ok) v(flag)
tran 0.5n 9u 0 1n
let t_last = time[length(time)-1]
if t_last < 9e-6*0.999
  echo "blk_dg_times: the transient stopped at $&t_last s, before 9e-6 s"
  quit 1
end
let vh = v(pr)[0]/2

* ---- no flag before the first pulse ----
meas tran f0 max v(flag) from=0.6u to=0.99u > /dev/null
if f0 > vh
  echo "blk_dg_times: flag high before the first pulse"
  quit 1
end

* ---- single pulses: the widest one that no narrower one beats ----
let ignore_ns = 0
let flagged = 0
let k = 0
while k < 26
  let t1 = 0.99e-6 + k*0.25e-6
  let t2 = t1 + 0.24e-6
  let tf = -1
  let tr = -1
  meas tran tf when v(ok)=$&vh fall=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tr when v(ok)=$&vh rise=1 from=$&t1 to=$&t2 > /dev/null
  if tf < 0 or tr < tf
    echo "blk_dg_times: pulse $&k not found at the ok pin"
    quit 1
  end
  meas tran fmax max v(flag) from=$&t1 to=$&t2 > /dev/null
  if fmax > vh
    let flagged = 1
  else
    if flagged = 0
      let ignore_ns = (tr - tf)*1e9
    end
  end
  let k = k + 1
end
* with no pulse flagged the widest one, about 80 ns, stands as a lower bound
echo "ignore_ns = $&ignore_ns"

* ---- steady fail from 8 us ----
let tokf = -1
let tflr = -1
meas tran tokf when v(ok)=$&vh fall=1 from=7.9u > /dev/null
meas tran tflr when v(flag)=$&vh rise=1 from=7.9u > /dev/null
if tokf < 0 or tflr < tokf
  echo "blk_dg_times: no flag for the steady fail"
  quit 1
end
let assert_ns = (tflr - tokf)*1e9
echo "assert_ns = $&assert_ns"
.endc
.end
