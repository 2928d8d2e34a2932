* ==========================================================================================
* daub_por.spice  hysteretic power-on reset for the 1.2 V domain
* ==========================================================================================
* The cmim capacitors from vdd to x and e1 cancel the lag of the resistor chains on a fast ramp
* (a compensated divider). They were sized with the pair's gates and the wire loads below in
* place, so a change to either moves the trip on the 10 us ramp.
* Below about 0.6 V neither the cell nor the comparator can be trusted. The lockout then holds
* por_n low by itself, on an hv threshold that does not depend on the cell.
* On slow supply ramps ngspice can stop at a pnp, whose base resistance model is ill-conditioned at
* every working current. The POR bench tightens trtol for that reason.
.subckt daub_por vdd vss por_n

* ---- delta-Vbe cell ----
XR1_1    vdd      r1_1     vss rhigh w=0.5u l=80u b=0     ; 9 units of about 260 kOhm: 0.1 uA at the trip
XR1_2    r1_1     r1_2     vss rhigh w=0.5u l=80u b=0
XR1_3    r1_2     r1_3     vss rhigh w=0.5u l=80u b=0
XR1_4    r1_3     r1_4     vss rhigh w=0.5u l=80u b=0
XR1_5    r1_4     r1_5     vss rhigh w=0.5u l=80u b=0
XR1_6    r1_5     r1_6     vss rhigh w=0.5u l=80u b=0
XR1_7    r1_6     r1_7     vss rhigh w=0.5u l=80u b=0
XR1_8    r1_7     r1_8     vss rhigh w=0.5u l=80u b=0
XR1_9    r1_8     e1       vss rhigh w=0.5u l=80u b=0
XQ1      vss      vss      e1 pnpMPA a=2p p=6u            ; unit pnp, centre of a 7 x 7 array

XR2_1    vdd      hys      vss rhigh w=0.5u l=80u b=0     ; shorted once released: about 40 mV of hysteresis
XR2_2    hys      r2_1     vss rhigh w=0.5u l=80u b=0     ; R1' = R1, so the branches carry equal currents
XR2_3    r2_1     r2_2     vss rhigh w=0.5u l=80u b=0
XR2_4    r2_2     r2_3     vss rhigh w=0.5u l=80u b=0
XR2_5    r2_3     r2_4     vss rhigh w=0.5u l=80u b=0
XR2_6    r2_4     r2_5     vss rhigh w=0.5u l=80u b=0
XR2_7    r2_5     r2_6     vss rhigh w=0.5u l=80u b=0
XR2_8    r2_6     r2_7     vss rhigh w=0.5u l=80u b=0
XR2_9    r2_7     x        vss rhigh w=0.5u l=80u b=0
XR3_1    x        r3_1     vss rhigh w=0.5u l=77.2u b=0   ; R1/R3 = 2.33: PTAT share, trip near 0.91 V
XR3_2    r3_1     r3_2     vss rhigh w=0.5u l=77.2u b=0
XR3_3    r3_2     r3_3     vss rhigh w=0.5u l=77.2u b=0
XR3_4    r3_3     e2       vss rhigh w=0.5u l=77.2u b=0
XQ2_1    vss      vss      e2 pnpMPA a=2p p=6u            ; 48 units: gain from offset to trip about 4
XQ2_2    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_3    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_4    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_5    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_6    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_7    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_8    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_9    vss      vss      e2 pnpMPA a=2p p=6u
XQ2_10   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_11   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_12   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_13   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_14   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_15   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_16   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_17   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_18   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_19   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_20   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_21   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_22   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_23   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_24   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_25   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_26   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_27   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_28   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_29   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_30   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_31   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_32   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_33   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_34   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_35   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_36   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_37   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_38   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_39   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_40   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_41   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_42   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_43   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_44   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_45   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_46   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_47   vss      vss      e2 pnpMPA a=2p p=6u
XQ2_48   vss      vss      e2 pnpMPA a=2p p=6u

* ---- compensation ----
XCX      x        vdd      cap_cmim w=8.1u l=8.1u         ; 100 fF: x follows vdd at its dc slope
XCE      e1       vdd      cap_cmim w=2.8u l=2.8u         ; 12 fF: the same for e1
XCF      e1       vss      cap_cmim w=5.8u l=5.8u         ; 50 fF: holds e1 against the pair's kickback

* ---- comparator ----
XM1      diode    e1       tail     vss sg13_hv_nmos w=10u l=6u   ; 60 um2 each: pair sigma 1.3 mV, weak inversion
XM2      out1     x        tail     vss sg13_hv_nmos w=10u l=6u
XRT_1    tail     tail_1   vss rhigh w=0.5u l=80u b=0     ; 2 units: about 0.25 uA at typ
XRT_2    tail_1   vss      vss rhigh w=0.5u l=80u b=0
XP1      diode    diode    vdd      vdd sg13_lv_pmos w=1u l=8u    ; long, strong inversion: offset below the pair's
XP2      out1     diode    vdd      vdd sg13_lv_pmos w=1u l=8u
XC1      out1     out1     diode    vss sg13_lv_nmos w=0.15u l=2u ; clamps: out1 stays within 0.2-0.3 V of diode
XC2      diode    diode    out1     vss sg13_lv_nmos w=0.15u l=2u

* out1 against diode, so the stage trips at the first stage's balance point on every corner
XP3      out2     out1     vdd      vdd sg13_lv_pmos w=0.15u l=2u ; small: offset divided by the first stage's gain
XP4      sink     diode    vdd      vdd sg13_lv_pmos w=0.15u l=2u
XN4      sink     sink     vss      vss sg13_lv_nmos w=0.15u l=2u
XN3      out2     sink     vss      vss sg13_lv_nmos w=0.15u l=2u
XIN      reset    out2     vss      vss sg13_lv_nmos w=0.15u l=0.3u
XIP      reset    out2     vdd      vdd sg13_lv_pmos w=0.3u l=0.3u

* ---- hysteresis ----
XMH      hys      reset    vdd      vdd sg13_lv_pmos w=1u l=0.5u  ; about 10 kOhm against the unit's 260 kOhm

* ---- lockout ----
* lock sits at vdd until the hv device sinks the pull-up's current: 0.53 V (fast) to 0.73 V (slow)
XLP_1    lp_1     vss      vdd      vdd sg13_lv_pmos w=0.15u l=30u ; 120 um in all: 50 nA at 1.2 V, always on
XLP_2    lp_2     vss      lp_1     vdd sg13_lv_pmos w=0.15u l=30u
XLP_3    lp_3     vss      lp_2     vdd sg13_lv_pmos w=0.15u l=30u
XLP_4    lock     vss      lp_3     vdd sg13_lv_pmos w=0.15u l=30u
XLN      lock     vdd      vss      vss sg13_hv_nmos w=0.15u l=8u  ; weak: 0.15 V of overdrive to beat the pull-up
XCL      lock     vdd      cap_cmim w=3.6u l=3.6u         ; 20 fF: lock follows vdd while every device is off

* The lockout lets go 0.1-0.3 us late, so on a ramp of a few us the comparator has settled first.
XRD_1    lock     ld_1     vss rhigh w=0.5u l=80u b=0     ; 4 units with 100 fF
XRD_2    ld_1     ld_2     vss rhigh w=0.5u l=80u b=0
XRD_3    ld_2     ld_3     vss rhigh w=0.5u l=80u b=0
XRD_4    ld_3     lockd    vss rhigh w=0.5u l=80u b=0
XCD      lockd    vdd      cap_cmim w=8.1u l=8.1u         ; to vdd, so lockd follows vdd while locked

* ---- output: por_n = NOR(reset, lockd) ----
XNA      por_n    reset    vss      vss sg13_lv_nmos w=1u l=0.3u
XNB      por_n    lockd    vss      vss sg13_lv_nmos w=1u l=0.3u
XPA      nor      reset    vdd      vdd sg13_lv_pmos w=1u l=0.3u
XPB      por_n    lockd    nor      vdd sg13_lv_pmos w=1u l=0.3u
XCP      por_n    vss      cap_cmim w=5.2u l=5.2u         ; 40 fF: por_n stays at 0 while every device is off

* ---- estimated wire loads ----
cw_r1_1  r1_1     vss 1f
cw_r1_2  r1_2     vss 1f
cw_r1_3  r1_3     vss 1f
cw_r1_4  r1_4     vss 1f
cw_r1_5  r1_5     vss 1f
cw_r1_6  r1_6     vss 1f
cw_r1_7  r1_7     vss 1f
cw_r1_8  r1_8     vss 1f
cw_hys   hys      vss 3f
cw_r2_1  r2_1     vss 1f
cw_r2_2  r2_2     vss 1f
cw_r2_3  r2_3     vss 1f
cw_r2_4  r2_4     vss 1f
cw_r2_5  r2_5     vss 1f
cw_r2_6  r2_6     vss 1f
cw_r2_7  r2_7     vss 1f
cw_r3_1  r3_1     vss 1f
cw_r3_2  r3_2     vss 1f
cw_r3_3  r3_3     vss 1f
cw_e1    e1       vss 10f                                 ; Q1 in the array to the pair, about 60 um
cw_x     x        vss 8f
cw_e2    e2       vss 30f                                 ; the 48 emitters of the array
cw_tail  tail     vss 2f
cw_tl_1  tail_1   vss 1f
cw_diode diode    vss 2f
cw_out1  out1     vss 1f
cw_out2  out2     vss 1f
cw_sink  sink     vss 1f
cw_reset reset    vss 1f
cw_lock  lock     vss 1f
cw_lp_1  lp_1     vss 0.5f
cw_lp_2  lp_2     vss 0.5f
cw_lp_3  lp_3     vss 0.5f
cw_ld_1  ld_1     vss 1f
cw_ld_2  ld_2     vss 1f
cw_ld_3  ld_3     vss 1f
cw_lockd lockd    vss 1f
cw_nor   nor      vss 1f
cw_porn  por_n    vss 1f
.ends daub_por
