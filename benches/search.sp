* ==========================================================================================
* search.sp  trip-code binary search through the test switch
* ==========================================================================================
* The successive-approximation search runs in the control section, so that every decision is the
* transistors' own.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/fixture.spice
* ---- supplies and enable ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vpor  vdd_por vdd 0
Vrail vrail 0 pwl(0 0 1u {vrail})
Vpr   pr    0 {vdd}
Ven   en_s  0 pwl(0 0 1.5u 0 1.505u {vdd})
* ---- tester: 260 and 420 mV through 1 kOhm, following the rail up ----
Vta   tfa 0 pwl(0 0 1u 0.260)
Vtb   tfb 0 pwl(0 0 1u 0.420)
Rta   tfa atest_a 1k
Rtb   tfb atest_b 1k
* each monitor's code pins, set by the search below
Vca0  ca0 0 0
Vca1  ca1 0 0
Vca2  ca2 0 0
Vca3  ca3 0 0
Vcb0  cb0 0 0
Vcb1  cb1 0 0
Vcb2  cb2 0 0
Vcb3  cb3 0 0
* ---- two monitors, test switch on with en ----
Xa vrail vdd vdd_por vfb_a atest_a en_s en_s ca0 ca1 ca2 ca3 flag_a porn_a daub_fix
Xb vrail vdd vdd_por vfb_b atest_b en_s en_s cb0 cb1 cb2 cb3 flag_b porn_b daub_fix
.option klu
.control
save v(flag_a) v(flag_b) v(vfb_a) v(vfb_b) v(pr)
* clock edges at 3, 4, 5 and 6 us, each flag read 20 ns before the next edge
stop when time = 3u
stop when time = 3.98u
stop when time = 4u
stop when time = 4.98u
stop when time = 5u
stop when time = 5.98u
stop when time = 6u
stop when time = 6.98u
tran 1n 7.2u 0 5n
let vd = v(pr)[0]
let vh = vd/2
let code_a = 0
let code_b = 0
let bit = 8
while bit >= 1
* clock edge: apply the trial codes
  let ta = code_a + bit
  let tb = code_b + bit
  let a0 = (ta % 2)*vd
  let a1 = (floor(ta/2) % 2)*vd
  let a2 = (floor(ta/4) % 2)*vd
  let a3 = (floor(ta/8) % 2)*vd
  let b0 = (tb % 2)*vd
  let b1 = (floor(tb/2) % 2)*vd
  let b2 = (floor(tb/4) % 2)*vd
  let b3 = (floor(tb/8) % 2)*vd
  alter vca0 dc = a0
  alter vca1 dc = a1
  alter vca2 dc = a2
  alter vca3 dc = a3
  alter vcb0 dc = b0
  alter vcb1 dc = b1
  alter vcb2 dc = b2
  alter vcb3 dc = b3
  resume
* 20 ns before the next clock: read the flags, low keeps the trial bit
  let fa = v(flag_a)[length(v(flag_a))-1]
  let fb = v(flag_b)[length(v(flag_b))-1]
  if fa < vh
    let code_a = ta
  end
  if fb < vh
    let code_b = tb
  end
  resume
  let bit = bit/2
end
* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 7.2e-6*0.999
  echo "search: the transient stopped at $&t_last s, before 7.2e-6 s"
  quit 1
end
echo "code_260 = $&code_a"
echo "code_420 = $&code_b"
.endc
.end
