* ==========================================================================================
* rect.spice  13.56 MHz half-wave rectifier feeding one channel rail
* ==========================================================================================
* The coil is a carrier whose amplitude follows a PWL envelope, behind rs, the coil's own impedance.
* The envelope follows the rail level it is given. It is set for the two ends of the rail range, 1.8 and
* 3.3 V, and interpolated linearly between them:
*
*   level   before the pulse   step at t0   droop to t1   rail before the pulse, lowest in it
*   3.3 V   4.30 V             4.70 V       3.90 V        3.28 V, 2.25 V (typ)
*   1.8 V   2.80 V             3.35 V       3.00 V        1.87 V, 1.51 V (slow)
*
* At 3.3 V the 50 kOhm channel loses its headroom mid-pulse and the 30 kOhm channel never does. At 1.8 V
* the 50 kOhm channel is starved from the pulse's onset, the 30 kOhm channel loses its headroom
* mid-pulse, and the rail ends the pulse below rail-good's falling threshold.
.subckt daub_rect vrail vss level=3.3 t0=5u t1=25u rs=1.5k
.param span = {(level - 1.8)/1.5}
.param apre = {level + 1.0}
.param a1   = {apre + 0.55 - 0.15*span}
.param a2   = {a1 - 0.35 - 0.45*span}

* ---- coil ----
Vcar  car  vss sin(0 1 13.56meg)
Venv  env  vss pwl(0 0 1u {apre} {t0} {apre} {t0+0.2u} {a1} {t1} {a2} {t1+0.5u} {apre})
Brf   rfs  vss V = v(env,vss)*v(car,vss)
Rs    rfs  rf  {rs}
Ccoil rf   vss 1p                                            ; coil self-capacitance and input pad

* ---- rectifier and storage ----
XD    vrail vrail rf vrail sg13_hv_pmos w=40u l=0.45u ng=8   ; diode-connected, n-well on the rail
XCO   vrail vss cap_cmim w=316u l=316u                        ; 150 pF: 34-42 mV ripple at 100 uA
.ends daub_rect
