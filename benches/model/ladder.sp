* ==========================================================================================
* ladder.sp  the ladder's sixteen taps, unloaded, for the model's fit
* ==========================================================================================
* The run deck written by benches/model.tcl puts the title, the corner and the cells ahead of this.
* Each code has its own ladder, on an ideal 0.6 V reference whose current is read.

* ---- supplies ----
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vhi   hi   0 pwl(0 0 1u {vdd})
Vref  vref 0 pwl(0 0 1u 0.6)

* ---- one ladder a code ----
X0   vref 0 vdd vdd 0 0 0 0     vth0  daub_ladder
X1   vref 0 vdd vdd hi 0 0 0    vth1  daub_ladder
X2   vref 0 vdd vdd 0 hi 0 0    vth2  daub_ladder
X3   vref 0 vdd vdd hi hi 0 0   vth3  daub_ladder
X4   vref 0 vdd vdd 0 0 hi 0    vth4  daub_ladder
X5   vref 0 vdd vdd hi 0 hi 0   vth5  daub_ladder
X6   vref 0 vdd vdd 0 hi hi 0   vth6  daub_ladder
X7   vref 0 vdd vdd hi hi hi 0  vth7  daub_ladder
X8   vref 0 vdd vdd 0 0 0 hi    vth8  daub_ladder
X9   vref 0 vdd vdd hi 0 0 hi   vth9  daub_ladder
X10  vref 0 vdd vdd 0 hi 0 hi   vth10 daub_ladder
X11  vref 0 vdd vdd hi hi 0 hi  vth11 daub_ladder
X12  vref 0 vdd vdd 0 0 hi hi   vth12 daub_ladder
X13  vref 0 vdd vdd hi 0 hi hi  vth13 daub_ladder
X14  vref 0 vdd vdd 0 hi hi hi  vth14 daub_ladder
X15  vref 0 vdd vdd hi hi hi hi vth15 daub_ladder
cw_vth0  vth0  0 6f
cw_vth1  vth1  0 6f
cw_vth2  vth2  0 6f
cw_vth3  vth3  0 6f
cw_vth4  vth4  0 6f
cw_vth5  vth5  0 6f
cw_vth6  vth6  0 6f
cw_vth7  vth7  0 6f
cw_vth8  vth8  0 6f
cw_vth9  vth9  0 6f
cw_vth10 vth10 0 6f
cw_vth11 vth11 0 6f
cw_vth12 vth12 0 6f
cw_vth13 vth13 0 6f
cw_vth14 vth14 0 6f
cw_vth15 vth15 0 6f

.control
save v(vref) i(Vref) v(vth0) v(vth1) v(vth2) v(vth3) v(vth4) v(vth5) v(vth6) v(vth7) v(vth8) v(vth9) v(vth10) v(vth11) v(vth12) v(vth13) v(vth14) v(vth15)
tran 10n 5u 0 50n
let t_last = time[length(time)-1]
if t_last < 5e-6*0.999
  echo "ladder: the transient stopped at $&t_last s, before 5e-6 s"
  quit 1
end
let n = length(time)-1
let v = v(vref)[n]
echo "vref_v = $&v"
let i = -i(Vref)[n]*1e6/16
echo "i_ladder_ua = $&i"
let v = v(vth0)[n]
echo "tap0_v = $&v"
let v = v(vth1)[n]
echo "tap1_v = $&v"
let v = v(vth2)[n]
echo "tap2_v = $&v"
let v = v(vth3)[n]
echo "tap3_v = $&v"
let v = v(vth4)[n]
echo "tap4_v = $&v"
let v = v(vth5)[n]
echo "tap5_v = $&v"
let v = v(vth6)[n]
echo "tap6_v = $&v"
let v = v(vth7)[n]
echo "tap7_v = $&v"
let v = v(vth8)[n]
echo "tap8_v = $&v"
let v = v(vth9)[n]
echo "tap9_v = $&v"
let v = v(vth10)[n]
echo "tap10_v = $&v"
let v = v(vth11)[n]
echo "tap11_v = $&v"
let v = v(vth12)[n]
echo "tap12_v = $&v"
let v = v(vth13)[n]
echo "tap13_v = $&v"
let v = v(vth14)[n]
echo "tap14_v = $&v"
let v = v(vth15)[n]
echo "tap15_v = $&v"
.endc
