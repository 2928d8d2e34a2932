* blk_ladder: daub_ladder on its own, schematic (transistor) level
* Supplies ramp from 0. en and the four code bits come from kit inverters on vdd, each fed by a
* 1 kOhm source with 2 ns edges. vref comes from the bench's 0.600 V / 100 Ohm reference part.
* vth is loaded by the comparator's input as the ladder sees it: its hv isolation switch (on) into a
* diode-connected hv NMOS fed 25 nA from the rail (the reference branch), plus 5 fF of wire; both are
* off while en is low, as in daub_cmp.
* Timeline: 0-1 us supplies ramp; en rises at 1.5 us; code k is held from 2+k to 3+k us (k = 0..15)
* and the tap is read at the end of its slot; at 18 us the code steps 15 -> 0, at 19 us 0 -> 15
* (settling to 1 mV after each step, from the code pins' 50 % crossing); en falls at 20 us and the
* disabled currents are averaged over 38-40 us.
* vdd absent or browned out with vref up (DAUB architecture, section Modes and states: vth never above
* vdd + 0.1 V): code 15 from 40 us and en high at 40.5-42 us (vth at tap 15); at 42 us en falls and vdd
* collapses to 0 in 100 ns, the code drivers' supply with it (in the chip they share vdd); vth is read
* 3.8 us later as vth_vddoff_mv. vdd comes back at 46-46.5 us, en is high again at 47-48.5 us; at
* 48.5 us en falls and vdd drops to 0.7 V in 100 ns (brown-out); vth is read 3.3 us later as
* vth_brown_mv. The comparator stand-in follows en, as daub_cmp does through daub_lsup.
.include benches/parts/vref.spice

Vdd vdd_s 0 pwl(0 0 1u {vdd} 42u {vdd} 42.1u 0 46u 0 46.5u {vdd} 48.5u {vdd} 48.6u 0.7)
Vmdd vdd_s vdd 0                          ; ammeter: the ladder's vdd current
Vrl vrl 0 pwl(0 0 1u {vrail})
Xref vref_s 0 daub_vref_src
Vmref vref_s vref 0                       ; ammeter: the current drawn from vref
Vdrv vdrv 0 pwl(0 0 1u {vdd} 42u {vdd} 42.1u 0 46u 0 46.5u {vdd} 48.5u {vdd} 48.6u 0.7)   ; the drivers' own supply (not in i_vdd_na)
Vpr pr 0 {vdd}                            ; {vdd} as a node, for the control section

* en: high from 1.5 to 20 us, 40.5 to 42 us and 47 to 48.5 us
Ven en_g 0 pwl(0 0 1.5u 0 1.502u {vdd} 20u {vdd} 20.002u 0 40.5u 0 40.502u {vdd} 42u {vdd} 42.002u 0 47u 0 47.002u {vdd} 48.5u {vdd} 48.502u 0)
Ren en_g en_a 1k
Xen1 en_b en_a vdrv 0 sg13g2_inv_1
Xen2 en en_b vdrv 0 sg13g2_inv_1

* code bits: code k in slot [2+k, 3+k] us, 0 at 18 us, 15 at 19 us, 0 at 20 us, 15 from 40 us
Vc0 c0_g 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0 15u 0 15.002u {vdd} 16u {vdd} 16.002u 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
Vc1 c1_g 0 pwl(0 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0 12u 0 12.002u {vdd} 14u {vdd} 14.002u 0 16u 0 16.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
Vc2 c2_g 0 pwl(0 0 6u 0 6.002u {vdd} 10u {vdd} 10.002u 0 14u 0 14.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
Vc3 c3_g 0 pwl(0 0 10u 0 10.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
Rc0 c0_g c0_a 1k
Rc1 c1_g c1_a 1k
Rc2 c2_g c2_a 1k
Rc3 c3_g c3_a 1k
Xd0a c0_b c0_a vdrv 0 sg13g2_inv_1
Xd0b code0 c0_b vdrv 0 sg13g2_inv_1
Xd1a c1_b c1_a vdrv 0 sg13g2_inv_1
Xd1b code1 c1_b vdrv 0 sg13g2_inv_1
Xd2a c2_b c2_a vdrv 0 sg13g2_inv_1
Xd2b code2 c2_b vdrv 0 sg13g2_inv_1
Xd3a c3_b c3_a vdrv 0 sg13g2_inv_1
Xd3b code3 c3_b vdrv 0 sg13g2_inv_1

XDUT vref 0 vdd en code0 code1 code2 code3 vth daub_ladder

* the comparator's input as the ladder sees it (a bench stand-in for daub_cmp's reference side)
* (enabled with en: switch gate at the rail and 25 nA while en is high, both off when disabled)
Viso iso 0 pwl(0 0 1.5u 0 1.51u {vrail} 20u {vrail} 20.01u 0 40.5u 0 40.51u {vrail} 42u {vrail} 42.01u 0 47u 0 47.01u {vrail} 48.5u {vrail} 48.51u 0)
XMiso vth iso m2s 0 sg13_hv_nmos w=1u l=0.45u           ; isolation switch
XM2 m2g m2g m2s 0 sg13_hv_nmos w=4u l=2u                ; reference device, diode-connected
Ild vrl m2g pwl(0 0 1.5u 0 1.6u 25n 20u 25n 20.01u 0 40.5u 0 40.6u 25n 42u 25n 42.01u 0 47u 0 47.1u 25n 48.5u 25n 48.51u 0)   ; its load's current from the rail
cw_vth vth 0 5f

.control
tran 2n 52u 0 5n
let vh = v(pr)[10]/2
* ---- supply currents: enabled at code 5 (7.5-7.95 us), disabled at 38-40 us ----
meas tran ien avg i(Vmref) from=7.5u to=7.95u > /dev/null
meas tran iref_off avg i(Vmref) from=38u to=40u > /dev/null
meas tran idd_off avg i(Vmdd) from=38u to=40u > /dev/null
* ---- DC taps: end of each 1 us code slot ----
meas tran vt0 find v(vth) at=2.95u > /dev/null
meas tran vt1 find v(vth) at=3.95u > /dev/null
meas tran vt2 find v(vth) at=4.95u > /dev/null
meas tran vt3 find v(vth) at=5.95u > /dev/null
meas tran vt4 find v(vth) at=6.95u > /dev/null
meas tran vt5 find v(vth) at=7.95u > /dev/null
meas tran vt6 find v(vth) at=8.95u > /dev/null
meas tran vt7 find v(vth) at=9.95u > /dev/null
meas tran vt8 find v(vth) at=10.95u > /dev/null
meas tran vt9 find v(vth) at=11.95u > /dev/null
meas tran vt10 find v(vth) at=12.95u > /dev/null
meas tran vt11 find v(vth) at=13.95u > /dev/null
meas tran vt12 find v(vth) at=14.95u > /dev/null
meas tran vt13 find v(vth) at=15.95u > /dev/null
meas tran vt14 find v(vth) at=16.95u > /dev/null
meas tran vt15 find v(vth) at=17.95u > /dev/null
let maxerr = 0
let tap0_mv = vt0*1000
let e = abs(tap0_mv - 150)
if e > maxerr
  let maxerr = e
end
let tap1_mv = vt1*1000
let e = abs(tap1_mv - 170)
if e > maxerr
  let maxerr = e
end
let tap2_mv = vt2*1000
let e = abs(tap2_mv - 190)
if e > maxerr
  let maxerr = e
end
let tap3_mv = vt3*1000
let e = abs(tap3_mv - 210)
if e > maxerr
  let maxerr = e
end
let tap4_mv = vt4*1000
let e = abs(tap4_mv - 230)
if e > maxerr
  let maxerr = e
end
let tap5_mv = vt5*1000
let e = abs(tap5_mv - 250)
if e > maxerr
  let maxerr = e
end
let tap6_mv = vt6*1000
let e = abs(tap6_mv - 270)
if e > maxerr
  let maxerr = e
end
let tap7_mv = vt7*1000
let e = abs(tap7_mv - 290)
if e > maxerr
  let maxerr = e
end
let tap8_mv = vt8*1000
let e = abs(tap8_mv - 310)
if e > maxerr
  let maxerr = e
end
let tap9_mv = vt9*1000
let e = abs(tap9_mv - 330)
if e > maxerr
  let maxerr = e
end
let tap10_mv = vt10*1000
let e = abs(tap10_mv - 350)
if e > maxerr
  let maxerr = e
end
let tap11_mv = vt11*1000
let e = abs(tap11_mv - 370)
if e > maxerr
  let maxerr = e
end
let tap12_mv = vt12*1000
let e = abs(tap12_mv - 390)
if e > maxerr
  let maxerr = e
end
let tap13_mv = vt13*1000
let e = abs(tap13_mv - 410)
if e > maxerr
  let maxerr = e
end
let tap14_mv = vt14*1000
let e = abs(tap14_mv - 430)
if e > maxerr
  let maxerr = e
end
let tap15_mv = vt15*1000
let e = abs(tap15_mv - 450)
if e > maxerr
  let maxerr = e
end
let max_err_mv = maxerr
echo "tap0_mv = $&tap0_mv"
echo "tap1_mv = $&tap1_mv"
echo "tap2_mv = $&tap2_mv"
echo "tap3_mv = $&tap3_mv"
echo "tap4_mv = $&tap4_mv"
echo "tap5_mv = $&tap5_mv"
echo "tap6_mv = $&tap6_mv"
echo "tap7_mv = $&tap7_mv"
echo "tap8_mv = $&tap8_mv"
echo "tap9_mv = $&tap9_mv"
echo "tap10_mv = $&tap10_mv"
echo "tap11_mv = $&tap11_mv"
echo "tap12_mv = $&tap12_mv"
echo "tap13_mv = $&tap13_mv"
echo "tap14_mv = $&tap14_mv"
echo "tap15_mv = $&tap15_mv"
echo "max_err_mv = $&max_err_mv"
let i_vref_ua = ien*1e6
let i_vref_na = iref_off*1e9
let i_vdd_na = idd_off*1e9
echo "i_vref_ua = $&i_vref_ua"
echo "i_vref_na = $&i_vref_na"
echo "i_vdd_na = $&i_vdd_na"
* ---- settling to 1 mV after the steps at 18 us (15 -> 0) and 19 us (0 -> 15) ----
* from the code3 pin's 50 % crossing to the last time point (5 ns apart at most) more than 1 mV from
* the slot's end value
meas tran tdn when v(code3)=$&vh fall=1 from=17.9u to=18.5u > /dev/null
meas tran tup when v(code3)=$&vh rise=1 from=18.9u to=19.5u > /dev/null
meas tran vfdn find v(vth) at=18.98u > /dev/null
meas tran vfup find v(vth) at=19.98u > /dev/null
let tt = time
let vv = v(vth)
let n = length(tt)
let i = 0
while tt[i] < 17.9u
  let i = i + 1
end
let lastdn = 0
let lastup = 0
while i < n
  if tt[i] > 19.98u
    break
  end
  if tt[i] > tdn
    if tt[i] < 18.98u
      if abs(vv[i] - vfdn) > 1m
        let lastdn = tt[i]
      end
    end
  end
  if tt[i] > tup
    if tt[i] < 19.98u
      if abs(vv[i] - vfup) > 1m
        let lastup = tt[i]
      end
    end
  end
  let i = i + 1
end
let settle_15to0_ns = (lastdn - tdn)*1e9
let settle_0to15_ns = (lastup - tup)*1e9
if lastdn > 0
  echo "settle_15to0_ns = $&settle_15to0_ns"
end
if lastup > 0
  echo "settle_0to15_ns = $&settle_0to15_ns"
end
* ---- vdd absent (0 V) and browned out (0.7 V), en low, vref up: the settled vth ----
meas tran vth_off find v(vth) at=45.9u > /dev/null
meas tran vth_bo find v(vth) at=51.9u > /dev/null
let vth_vddoff_mv = vth_off*1000
let vth_brown_mv = vth_bo*1000
echo "vth_vddoff_mv = $&vth_vddoff_mv"
echo "vth_brown_mv = $&vth_brown_mv"
.endc
.end
