* ==========================================================================================
* blk_dg.sp  daub_dg block bench
* ==========================================================================================

Vpr pr 0 {vdd}                                  ; .control reads {vdd} here
.param tc=73.75n                                 ; 13.56 MHz carrier period
* ---- input drivers ----
Vdrv vdrv 0 pwl(0 0 200n {vdd})                  ; supply of the input drivers
.subckt drv in out vdrv
Rs in g1 5k                                      ; source impedance of the stimulus
X1 g2 g1 vdrv 0 sg13g2_inv_1
X2 out g2 vdrv 0 sg13g2_inv_1                    ; the down-shifter's output stage
.ends drv

* ---- supplies and stimulus ----
*   time (us)    event
*   0.5          en with ok low, rdy at 1.2, ok 20 ns later
*   1.6-4.4      single fail pulses of 30 to 100 ns, one each 0.4 us
*   4.8-5.8      steady fail
*   6.0-14.2     13.56 MHz fail trains of 40 to 70 % duty, 13 cycles, one each 1.2 us
*   14.6         rdy falls, as on a rail collapse
*   15.6         en and ok fall
*   17.0         en with the rail absent, rdy and ok low
*   23.5         en falls
*   24.5         en with ok low, rdy from 25.2 to 26.2, ok 20 ns after rdy
* ok is low at each enable, as the unbiased comparator reads fail until rdy rises.
Vd vd 0 pwl(0 0 200n {vdd})                      ; the block's own supply, for its current
Ven sen 0 pwl(0 0 500n 0 502n {vdd} 15600n {vdd} 15602n 0 17000n 0 17002n {vdd} 23500n {vdd} 23502n 0
+ 24500n 0 24502n {vdd})
* rdy falls at 26.2 us, before T_blank could run out, so only rdy itself can have set the timer.
Vrd srd 0 pwl(0 0 1200n 0 1202n {vdd} 14600n {vdd} 14602n 0 25200n 0 25202n {vdd} 26200n {vdd} 26202n 0)
* ok: the scenario's PWL in series with the seven carrier trains, each pulling ok to 0 for duty*tc
Vok sok0 sokA pwl(0 0 1220n 0 1222n {vdd}
+ 1600n {vdd} 1602n 0 1630n 0 1632n {vdd}
+ 2000n {vdd} 2002n 0 2040n 0 2042n {vdd}
+ 2400n {vdd} 2402n 0 2450n 0 2452n {vdd}
+ 2800n {vdd} 2802n 0 2860n 0 2862n {vdd}
+ 3200n {vdd} 3202n 0 3270n 0 3272n {vdd}
+ 3600n {vdd} 3602n 0 3680n 0 3682n {vdd}
+ 4000n {vdd} 4002n 0 4090n 0 4092n {vdd}
+ 4400n {vdd} 4402n 0 4500n 0 4502n {vdd}
+ 4800n {vdd} 4802n 0 5800n 0 5802n {vdd}
+ 15600n {vdd} 15602n 0 25220n 0 25222n {vdd})
Vtr1 sokA str1 pulse(0 {-vdd} 6.0u 2n 2n {0.40*tc-2n} {tc} 13)   ; 40 %
Vtr2 str1 str2 pulse(0 {-vdd} 7.2u 2n 2n {0.45*tc-2n} {tc} 13)   ; 45 %
Vtr3 str2 str3 pulse(0 {-vdd} 8.4u 2n 2n {0.50*tc-2n} {tc} 13)   ; 50 %
Vtr4 str3 str4 pulse(0 {-vdd} 9.6u 2n 2n {0.55*tc-2n} {tc} 13)   ; 55 %
Vtr5 str4 str5 pulse(0 {-vdd} 10.8u 2n 2n {0.60*tc-2n} {tc} 13)   ; 60 %
Vtr6 str5 str6 pulse(0 {-vdd} 12.0u 2n 2n {0.65*tc-2n} {tc} 13)   ; 65 %
Vtr7 str6 0 pulse(0 {-vdd} 13.2u 2n 2n {0.70*tc-2n} {tc} 13)   ; 70 %
* ---- block and its output pin ----
XD1 sen en vdrv drv
XD2 srd rdy vdrv drv
XD3 sok0 ok vdrv drv
XDG vd 0 ok rdy en flag daub_dg
CL flag 0 20f                                    ; flag's output pin

.control
save v(pr) v(flag) v(ok) v(en) v(rdy) i(Vd)
tran 1n 28u 0 10n
let vh = v(pr)[0]/2
* ---- no flag from either enable until its first fail ----
meas tran fsmax max v(flag) from=0 to=1.55u > /dev/null
meas tran fsmax2 max v(flag) from=24.4u to=26.15u > /dev/null
let glitch = 0
if fsmax > vh
  let glitch = 1
end
if fsmax2 > vh
  let glitch = 1
end
echo "startup_glitch = $&glitch"
* ---- single pulses: the longest one that no shorter one beats ----
let ign = 0
let flagged = 0
let k = 0
while k < 8
  let t1 = 1.55e-6 + k*0.4e-6
  let t2 = t1 + 0.35e-6
  meas tran fmax max v(flag) from=$&t1 to=$&t2 > /dev/null
  if fmax > vh
    let flagged = 1
  else
    if flagged = 0
      let ign = 30 + 10*k
    end
  end
  let k = k + 1
end
echo "ignore_ns = $&ign"
* ---- steady fail ----
meas tran tokf when v(ok)=vh fall=1 from=4.75u > /dev/null
meas tran tflr when v(flag)=vh rise=1 from=4.75u > /dev/null
meas tran tokr when v(ok)=vh rise=1 from=5.75u > /dev/null
meas tran tflf when v(flag)=vh fall=1 from=5.75u > /dev/null
let ass = (tflr - tokf)*1e9
let rel = (tflf - tokr)*1e9
echo "assert_ns = $&ass"
echo "release_ns = $&rel"
* ---- carrier trains: the largest duty held, every lower one held too ----
let hold = 0
let flagged = 0
let k = 0
while k < 7
  let t1 = 5.95e-6 + k*1.2e-6
  let t2 = t1 + 1.1e-6
  meas tran fmax max v(flag) from=$&t1 to=$&t2 > /dev/null
  if fmax > vh
    let flagged = 1
  else
    if flagged = 0
      let hold = 40 + 5*k
    end
  end
  let k = k + 1
end
echo "hold_pct = $&hold"
* ---- rdy lost ----
meas tran trdf when v(rdy)=vh fall=1 from=14.5u > /dev/null
meas tran tfld when v(flag)=vh rise=1 from=14.5u > /dev/null
let rdl = (tfld - trdf)*1e9
echo "rdyloss_ns = $&rdl"
* ---- en falls, flag must drop at once ----
meas tran tenf when v(en)=vh fall=1 from=15.5u > /dev/null
meas tran tflo when v(flag)=vh fall=1 from=15.5u > /dev/null
let doff = (tflo - tenf)*1e9
echo "flag_off_ns = $&doff"
* ---- start-up blank with the rail absent ----
meas tran tenr when v(en)=vh rise=1 from=16.9u > /dev/null
meas tran tflc when v(flag)=vh rise=1 from=16.9u > /dev/null
let tbl = (tflc - tenr)*1e9
echo "t_blank_ns = $&tbl"
* ---- rdy lost 1 us after the second start-up ----
meas tran trdf2 when v(rdy)=vh fall=1 from=26.1u > /dev/null
meas tran tfld2 when v(flag)=vh rise=1 from=26.1u > /dev/null
let rdl2 = (tfld2 - trdf2)*1e9
echo "rdyloss_early_ns = $&rdl2"
* ---- supply current: enabled, flagged and disabled ----
meas tran ion avg i(Vd) from=4.55u to=4.75u > /dev/null
meas tran iflg avg i(Vd) from=15.0u to=15.4u > /dev/null
meas tran ioff avg i(Vd) from=16.3u to=16.9u > /dev/null
let ionn = -ion*1e9
let iflgn = -iflg*1e9
let ioffn = -ioff*1e9
echo "i_vdd_on_na = $&ionn"
echo "i_vdd_flag_na = $&iflgn"
echo "i_vdd_off_na = $&ioffn"
.endc
.end
