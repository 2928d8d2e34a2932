* ==========================================================================================
* por.sp  POR release and re-assert on a 10 us ramp
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner and the cells ahead of this.
* vdd_por rises in 10 us, holds for 10 us and falls in 10 us, as in the POR bench.
Vs    s       0 pwl(0 0 10u {vdd} 20u {vdd} 30u 0)
Rs    s       vdd_por 100
XPOR  vdd_por 0 por_n daub_por
XLD   ld      por_n vdd_por 0 sg13g2_inv_1
Cpn   por_n   0 20f

* trtol 1: the kit pnp's step control, as in the POR bench
.options trtol=1
.control
save v(vdd_por) v(por_n)
tran 1.25n 30u 0 1.25n
let t_last = time[length(time)-1]
if t_last < 30e-6*0.999
  echo "por: the transient stopped at $&t_last s, before 30e-6 s"
  quit 1
end
let dpn = v(por_n) - 0.5*v(vdd_por)
let t_rel = -1
let t_fall = -1
meas tran t_rel when dpn=0 rise=last from=0.2u to=10u > /dev/null
meas tran t_fall when dpn=0 fall=1 from=20u to=30u > /dev/null
if t_rel < 0 or t_fall < 0
  echo "por: no release or no re-assert"
  quit 1
end
meas tran v_rel find v(vdd_por) at=$&t_rel > /dev/null
meas tran v_fall find v(vdd_por) at=$&t_fall > /dev/null
echo "v_release_v = $&v_rel"
echo "v_reassert_v = $&v_fall"
.endc
