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
* each monitor's code pins, set by the search below with 5 ns edges
Vca0  ca0 0 pwl(0 0 1u 0)
Vca1  ca1 0 pwl(0 0 1u 0)
Vca2  ca2 0 pwl(0 0 1u 0)
Vca3  ca3 0 pwl(0 0 1u 0)
Vcb0  cb0 0 pwl(0 0 1u 0)
Vcb1  cb1 0 pwl(0 0 1u 0)
Vcb2  cb2 0 pwl(0 0 1u 0)
Vcb3  cb3 0 pwl(0 0 1u 0)
* ---- two monitors, test switch on with en ----
Xa vrail vdd vdd_por vfb_a atest_a en_s en_s ca0 ca1 ca2 ca3 flag_a porn_a daub_fix
Xb vrail vdd vdd_por vfb_b atest_b en_s en_s cb0 cb1 cb2 cb3 flag_b porn_b daub_fix
.option klu
.control
save v(flag_a) v(flag_b) v(vfb_a) v(vfb_b) v(pr)
save v(ca0) v(ca1) v(ca2) v(ca3) v(cb0) v(cb1) v(cb2) v(cb3)
* As the sequencer: en at 1.5 us, the first trial code two clocks later, a trial code at each
* edge from 3.5 to 6.5 us, and each flag read 20 ns before the next edge
stop when time = 3.5u
stop when time = 4.48u
stop when time = 4.5u
stop when time = 5.48u
stop when time = 5.5u
stop when time = 6.48u
stop when time = 6.5u
stop when time = 7.48u
tran 1n 7.7u 0 5n
let vd = v(pr)[0]
let vh = vd/2
let code_a = 0
let code_b = 0
let last_a = 0
let last_b = 0
let edge = 3.5u
let bit = 8
while bit >= 1
* clock edge: ramp each code pin from its last level to the trial code's
  let ta = code_a + bit
  let tb = code_b + bit
  let ramp_end = edge + 5n
  foreach k 0 1 2 3
    let weight = 2^$k
    let from_a = (floor(last_a/weight) % 2)*vd
    let to_a   = (floor(ta/weight) % 2)*vd
    let from_b = (floor(last_b/weight) % 2)*vd
    let to_b   = (floor(tb/weight) % 2)*vd
*   alter @vca$k[pwl] would be taken silently and change nothing, so the device form is used
    alter vca$k pwl = [ 0 $&from_a $&edge $&from_a $&ramp_end $&to_a ]
    alter vcb$k pwl = [ 0 $&from_b $&edge $&from_b $&ramp_end $&to_b ]
  end
  let last_a = ta
  let last_b = tb
  resume

* 20 ns before the next clock: the code pins must hold the trial code
  let pins_a = 0
  let pins_b = 0
  foreach k 0 1 2 3
    if v(ca$k)[length(v(ca$k))-1] > vh
      let pins_a = pins_a + 2^$k
    end
    if v(cb$k)[length(v(cb$k))-1] > vh
      let pins_b = pins_b + 2^$k
    end
  end
  if pins_a <> ta or pins_b <> tb
    echo "search: code pins $&pins_a and $&pins_b, trial codes $&ta and $&tb"
    quit 1
  end

* and the flags are read: low keeps the trial bit
  let fa = v(flag_a)[length(v(flag_a))-1]
  let fb = v(flag_b)[length(v(flag_b))-1]
  if fa < vh
    let code_a = ta
  end
  if fb < vh
    let code_b = tb
  end
  resume
  let edge = edge + 1u
  let bit = bit/2
end

* a transient that stops early (timestep too small) leaves no figure
let t_last = time[length(time)-1]
if t_last < 7.7e-6*0.999
  echo "search: the transient stopped at $&t_last s, before 7.7e-6 s"
  quit 1
end
echo "code_260 = $&code_a"
echo "code_420 = $&code_b"
.endc
.end
