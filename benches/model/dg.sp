* ==========================================================================================
* dg.sp  deglitcher's RC, thresholds, output stage and blank
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner and the cells ahead of this.
*   time (us)   event
*   0.3, 0.5    en, then rdy; ok from 0.52
*   1.0-1.6     steady fail: X charges, sb falls, flag rises
*   2.0-3.0     fail again, 2 uA drawn from flag from 2.5 to 2.9
*   3.5-3.9     2 uA driven into flag, which is low
*   4.0         en, rdy and ok fall
*   4.5         en with rdy and ok low: flag at the end of the blank
* A second deglitcher has its RC node X forced from 0 to vdd and back, slowly, for the Schmitt's
* static thresholds; a source on an inner node is taken by ngspice as joined to it.
Vpr  pr   0 {vdd}
Vd   vd   0 pwl(0 0 200n {vdd})
Vdrv vdrv 0 pwl(0 0 200n {vdd})
.subckt drv in out vdrv
Rs in g1 5k
X1 g2 g1 vdrv 0 sg13g2_inv_1
X2 out g2 vdrv 0 sg13g2_inv_1
.ends drv

* ---- stimulus ----
Ven  sen 0 pwl(0 0 300n 0 302n {vdd} 4000n {vdd} 4002n 0 4500n 0 4502n {vdd})
Vrd  srd 0 pwl(0 0 500n 0 502n {vdd} 4000n {vdd} 4002n 0)
Vok  sok 0 pwl(0 0 520n 0 522n {vdd} 1000n {vdd} 1002n 0 1600n 0 1602n {vdd}
+ 2000n {vdd} 2002n 0 3000n 0 3002n {vdd} 4000n {vdd} 4002n 0)
XD1  sen en  vdrv drv
XD2  srd rdy vdrv drv
XD3  sok ok  vdrv drv

* ---- deglitcher, its pin load and the output stage's test current ----
XDG  vd 0 ok rdy en flag daub_dg
CL   flag 0 20f
Ild  flag 0 pwl(0 0 2500n 0 2510n 2u 2900n 2u 2910n 0 3500n 0 3510n -2u 3900n -2u 3910n 0)

* ---- second deglitcher: X forced, ok low, rdy high ----
Vlo  lo 0 0
XDS  vd 0 lo rdy en flags daub_dg
Vx   xds.x 0 pwl(0 0 1u 0 6u {vdd} 11u 0)
CLS  flags 0 20f

.control
save v(pr) v(ok) v(en) v(flag) v(xdg.x) v(xdg.sb) v(xds.x) v(xds.sb)
tran 0.2n 12u 0 2n
let t_last = time[length(time)-1]
if t_last < 12e-6*0.999
  echo "dg: the transient stopped at $&t_last s, before 12e-6 s"
  quit 1
end
let vdd_v = v(pr)[0]
let half = vdd_v/2
let x_lo = 0.25*vdd_v
let x_hi = 0.75*vdd_v
echo "vdd_v = $&vdd_v"

* ---- X charging on the steady fail ----
let t_c25 = -1
let t_c75 = -1
meas tran t_c25 when v(xdg.x)=$&x_lo rise=1 from=1u to=1.6u > /dev/null
meas tran t_c75 when v(xdg.x)=$&x_hi rise=1 from=1u to=1.6u > /dev/null
if t_c25 < 0 or t_c75 < 0
  echo "dg: X did not charge through 25 and 75 % of vdd"
  quit 1
end
echo "t_charge25 = $&t_c25"
echo "t_charge75 = $&t_c75"

* ---- ok's fall and the assert time ----
let t_okf = -1
let t_flr = -1
meas tran t_okf when v(ok)=$&half fall=1 from=0.9u to=1.6u > /dev/null
meas tran t_flr when v(flag)=$&half rise=1 from=0.9u to=1.6u > /dev/null
if t_okf < 0 or t_flr < t_okf
  echo "dg: no flag on the steady fail"
  quit 1
end
let assert_ns = (t_flr - t_okf)*1e9
echo "assert_ns = $&assert_ns"

* ---- X clearing ----
let t_d75 = -1
let t_d25 = -1
meas tran t_d75 when v(xdg.x)=$&x_hi fall=1 from=1.6u to=2u > /dev/null
meas tran t_d25 when v(xdg.x)=$&x_lo fall=1 from=1.6u to=2u > /dev/null
if t_d75 < 0 or t_d25 < t_d75
  echo "dg: X did not clear"
  quit 1
end
echo "t_clear75 = $&t_d75"
echo "t_clear25 = $&t_d25"

* ---- Schmitt thresholds, static, as fractions of vdd ----
let t_sbf = -1
let t_sbr = -1
meas tran t_sbf when v(xds.sb)=$&half fall=1 from=1u to=6u > /dev/null
meas tran t_sbr when v(xds.sb)=$&half rise=1 from=6u to=11u > /dev/null
if t_sbf < 0 or t_sbr < 0
  echo "dg: the forced Schmitt did not switch both ways"
  quit 1
end
meas tran x_sbf find v(xds.x) at=$&t_sbf > /dev/null
meas tran x_sbr find v(xds.x) at=$&t_sbr > /dev/null
let th_high = x_sbf/vdd_v
let th_low = x_sbr/vdd_v
echo "th_high = $&th_high"
echo "th_low = $&th_low"

* ---- output stage: 2 uA out of a high flag, then into a low one ----
meas tran f_h0 find v(flag) at=2.45u > /dev/null
meas tran f_h1 find v(flag) at=2.85u > /dev/null
meas tran f_l0 find v(flag) at=3.45u > /dev/null
meas tran f_l1 find v(flag) at=3.85u > /dev/null
if f_h0 < half or f_l0 > half
  echo "dg: flag not high at 2.45 us and low at 3.45 us"
  quit 1
end
let r_up = (f_h0 - f_h1)/2e-6/1e3
let r_down = (f_l1 - f_l0)/2e-6/1e3
echo "r_up_kohm = $&r_up"
echo "r_down_kohm = $&r_down"

* ---- start-up blank with rdy absent ----
let t_enr = -1
let t_blk = -1
meas tran t_enr when v(en)=$&half rise=1 from=4.4u > /dev/null
meas tran t_blk when v(flag)=$&half rise=1 from=4.4u > /dev/null
if t_enr < 0 or t_blk < t_enr
  echo "dg: no flag at the end of the blank"
  quit 1
end
let t_blank = (t_blk - t_enr)*1e9
echo "t_blank_ns = $&t_blank"
.endc
