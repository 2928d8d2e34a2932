* ==========================================================================================
* noise.sp  comparator input-referred noise at the code 5 trip
* ==========================================================================================
* The kit's rppd and rhigh (r3_cmc, OSDI) are noisy in .noise: a lone resistor fed by an ideal
* current source gave sqrt(4kTR) at 27 C to five digits with no bias current (rppd 1 x 8.4 um,
* 2228 Ohm: 6.077 nV/sqrt(Hz); rhigh 0.5 x 5 um, 16.5 kOhm: 16.54 nV/sqrt(Hz)), and 1/f noise on top
* once a DC current flows. The ladder's own noise at the tap is therefore in the figures.
.include benches/parts/vbn.spice
.include benches/parts/vref.spice
.include benches/parts/tripcore.spice

* ---- supplies, code 5 ----
Vdd   vdd   0 {vdd}
Vrail vrail 0 {vrail}
Vhi   hi    0 {vdd}
Vlo   lo    0 0

* ---- V_fb behind the sink node's 10 kOhm ----
* Rf's own 12.9 nV/sqrt(Hz) is part of the input-referred figure, about 1 % of its power.
Vfb   f     0 dc 0.28 ac 1
Rf    f     vfb 10k
Cf    vfb   0 100f
Xc    vrail vdd vfb hi lo hi lo ok daub_tripcore

* ngspice refuses .noise under option klu, which other benches set
.options sparse

.control
* Each analysis makes a new current plot, whose vectors hide those of the last one, so values
* carried from one analysis to the next are kept as strings.

* ---- trip point: V_fb where d1 crosses Vg ----
* The second stage latches, so ok_r's edge lies a few mV off the balance of the first stage. The
* bias is that balance, where the first stage's gain is the one that makes the decision.
dc Vfb 0.30 0.20 -1m
let dd = v(xc.xcmp.d1) - v(xc.xcmp.vg)
let vb = -1
meas dc vb when dd=0 cross=1 > /dev/null
if vb < 0
  echo "noise: d1 never crosses Vg between 300 and 200 mV"
  quit 1
end
let va = vb - 1e-3
set vb = "$&vb"
set va = "$&va"

* secant steps on the operating point, from the sweep's crossing and a point 1 mV below
alter Vfb dc = $va
op
let da = v(xc.xcmp.d1) - v(xc.xcmp.vg)
set da = "$&da"
set db = 1
repeat 12
  alter Vfb dc = $vb
  op
  let db = v(xc.xcmp.d1) - v(xc.xcmp.vg)
  set db = "$&db"
  if abs(db) < 1e-4
    break
  end
  let vn = $vb - $db*($vb - $va)/($db - $da)
  set va = "$vb"
  set da = "$db"
  set vb = "$&vn"
end
if abs($db) > 1e-4
  echo "noise: no operating point with d1 within 0.1 mV of Vg"
  quit 1
end
let vfbmv = v(vfb)*1000
set vfbmv = "$&vfbmv"
if v(xc.rdy_r) < 0.5*v(vrail)
  echo "noise: the comparator is not ready at the operating point"
  quit 1
end

* ---- gain and bandwidth: V_fb to d1 - Vg ----
* The second stage compares d1 against Vg, so their difference is the output throughout.
ac dec 20 1 100e6
let h = mag(v(xc.xcmp.d1) - v(xc.xcmp.vg))
let h0 = h[0]
let h3 = h0/sqrt(2)
let f3 = -1
meas ac f3 when h=h3 fall=1 > /dev/null
if f3 < 0
  echo "noise: no -3 dB point below 100 MHz"
  quit 1
end
let f3k = f3/1000
set h0 = "$&h0"
set f3 = "$&f3"
set f3k = "$&f3k"

* ---- noise density, 1 Hz to 100 MHz, every point positive and finite ----
noise v(xc.xcmp.d1, xc.xcmp.vg) Vfb dec 20 1 100e6
setplot previous
let pos = (inoise_spectrum gt 0) * (onoise_spectrum gt 0) * (inoise_spectrum lt 1)
if minimum(pos) < 1
  echo "noise: negative, zero or nan noise density"
  quit 1
end

* ---- figures at 10 kHz and over the comparator's own bandwidth ----
noise v(xc.xcmp.d1, xc.xcmp.vg) Vfb lin 1 10k 10k
let n10k = inoise_spectrum*1e9
if (n10k gt 0) * (n10k lt 1e9) < 1
  echo "noise: density at 10 kHz is negative or nan"
  quit 1
end
set n10k = "$&n10k"

* Integrated from 1 Hz to the -3 dB point of the transfer function found above; the 1/f part
* makes the figure grow slowly with a lower start.
noise v(xc.xcmp.d1, xc.xcmp.vg) Vfb dec 20 1 $f3
let nuv = inoise_total*1e6
if (nuv gt 0) * (nuv lt 1e6) < 1
  echo "noise: integrated noise is negative or nan"
  quit 1
end

echo "vfb_trip_mv = $vfbmv"
echo "gain = $h0"
echo "bandwidth_khz = $f3k"
echo "noise_density_nv = $n10k"
echo "noise_uv_rms = $&nuv"
.endc
.end
