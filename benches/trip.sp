* ==========================================================================================
* trip.sp  static trip points of the 16 codes
* ==========================================================================================
* One trip path runs seventeen transients in turn: each code with V_fb falling at 2 mV/us through its
* trip point, then code 5 again at half that rate. The two code-5 trips must agree within 1 mV for the
* ramp to count as static. One path for every code is also what the chip has, so the codes share one
* comparator and one ladder. Seventeen copies in one deck took three to four times as long, because
* every copy's decision held the time step of all of them down.
* A DC sweep is not used: the enable latch and the comparator's start-up logic have no unique operating
* point, and ngspice falls back to a transient one at every step.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/tripcore.spice

* ---- lane: code bits b0..b3, V_fb from vtap + 30 mV at 10 us to vtap - 30 mV at tstop ----
.param b0=0 b1=0 b2=0 b3=0 vtap=0.15 tstop=40u
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Vc0   c0    0 pwl(0 0 1u {b0*vdd})
Vc1   c1    0 pwl(0 0 1u {b1*vdd})
Vc2   c2    0 pwl(0 0 1u {b2*vdd})
Vc3   c3    0 pwl(0 0 1u {b3*vdd})
X1    vrail vdd c0 c1 c2 c3 ok vfb daub_triplane vhi={vtap+0.03} vlo={vtap-0.03} tend={tstop}

.option klu
* trtol 1: with the drawn comparator the slow, 3.3 V run stopped at 0.27 us ("timestep too small" on
* V_fb) as the supplies came up.
.options trtol=1
.control
save v(vrail) v(ok) v(vfb)
set trips = ( )
foreach lane 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16

  * ---- lane 16 is code 5 at half the rate ----
  let code = $lane
  let tstop = 40e-6
  if code > 15
    let code = 5
    let tstop = 70e-6
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let vtap = 0.15 + 0.02*code
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam vtap = $&vtap
  alterparam tstop = $&tstop
  reset

  * ---- trip: V_fb where ok_r falls through vrail/2 ----
  set stop = "$&tstop"
  tran 10n $stop 0 100n
  let t_last = time[length(time)-1]
  if t_last < $stop*0.999
    echo "trip: lane $lane stopped at $&t_last s, before $stop s"
    quit 1
  end
  let half = maximum(v(vrail))/2
  let tk = -1
  meas tran tk find v(vfb) when v(ok)=$&half fall=1 td=10u > /dev/null
  if tk < 0
    echo "trip: no trip found on lane $lane"
    quit 1
  end
  set trips = ( $trips $&tk )
  destroy all
end

* ---- figures ----
compose trips values $trips
let tv = trips[0,15]
let ideal = 0.15 + 0.02*vector(16)
let err = maximum(abs(tv - ideal))*1000
let stp = tv[1,15] - tv[0,14]
let minstep = minimum(stp)*1000
let dnl = maximum(abs(stp - 0.02))/0.02
let lag = abs(trips[5] - trips[16])*1000
echo "err_mv = $&err"
echo "min_step_mv = $&minstep"
echo "dnl_lsb = $&dnl"
echo "ramp_lag_mv = $&lag"
let k = 0
while k < 16
  let tmv = tv[k]*1000
  set kn = "$&k"
  echo "trip{$kn}_mv = $&tmv"
  let k = k + 1
end
.endc
.end
