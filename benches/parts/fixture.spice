* ==========================================================================================
* fixture.spice  DAUB with the chip's bias, reference, drivers and loads
* ==========================================================================================
* vdd_por is a port of its own so that a bench can measure the POR's current apart.
.include top/daub.spice
.subckt daub_fix vrail vdd vdd_por vfb atest en_s test_s c0_s c1_s c2_s c3_s flag por_n
* bias master and reference
Xvbn  vbn  0 daub_vbn_master
Xvref vref 0 daub_vref_src
* Each logic pin is driven through 2 kOhm, a standard-cell driver's order of output
* resistance, which with the pin and wire capacitance gives edges of about 5 ns.
Ren   en_s   en    2k
Rtst  test_s test  2k
Rc0   c0_s   code0 2k
Rc1   c1_s   code1 2k
Rc2   c2_s   code2 2k
Rc3   c3_s   code3 2k
Cen   en    0 2f
Ctst  test  0 2f
Cc0   code0 0 2f
Cc1   code1 0 2f
Cc2   code2 0 2f
Cc3   code3 0 2f
Xd vrail vdd vdd_por 0 vref vbn vfb atest en test code0 code1 code2 code3 flag por_n daub
* pin loads
Cflag flag  0 20f
Cfb   vfb   0 100f   ; the sink's drain, its wiring and the pad on V_fb (bench side of the pin)
Cporn por_n 0 20f
.ends daub_fix
