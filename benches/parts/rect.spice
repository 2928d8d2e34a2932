* daub_rect: the 13.56 MHz half-wave rectifier that powers one stimulator channel (bench part, not IP).
* The receiving coil is a sine source whose amplitude follows a PWL envelope, behind rs (the coil's real
* impedance); an hv PMOS diode (gate and drain on the rail, n-well on the rail) rectifies into the storage
* capacitor C_o (kit cap_cmim). The envelope (the "same scenario at every corner" of the DAUB architecture,
* section "Benches"):
*   0..1 us        amplitude rises 0 -> apre; the rail charges to 3.2-3.4 V by t = 4 us (light load)
*   t0 .. t0+0.2us amplitude steps to a1 as the stimulation pulse starts (the link answers the load)
*   t0+0.2u .. t1  amplitude droops linearly to a2: under two 50 uA channels the rail falls ~40 mV/us
*   t1 .. t1+0.5us amplitude returns to apre; the rail recovers
* With the defaults and 2 x 50 uA from t0 = 5 us to t1 = 25 us the rail falls ~40 mV/us from ~3.2 V, and the
* 50 kOhm channel's V_fb (vrail - 2.5 V) passes 200 mV at t = 13.4 / 14.6 / 16.3 us (slow / typ / fast): the
* rail's corner spread is ~+-50 mV, from the diode. The 30 kOhm channel keeps V_fb >= 0.73 V.
.subckt daub_rect vrail vss apre=4.3 a1=4.7 a2=3.9 t0=5u t1=25u rs=1.5k
Vcar car vss sin(0 1 13.56meg)                        ; carrier, unit amplitude
Venv env vss pwl(0 0 1u {apre} {t0} {apre} {t0+0.2u} {a1} {t1} {a2} {t1+0.5u} {apre})
Brf rfs vss V = v(env,vss)*v(car,vss)                 ; coil voltage: carrier times envelope
Rs rfs rf {rs}                                        ; coil impedance
XD vrail vrail rf vrail sg13_hv_pmos w=40u l=0.45u ng=8   ; diode-connected hv PMOS, 8 fingers
XCO vrail vss cap_cmim w=316u l=316u                  ; C_o ~150 pF: carrier ripple 34-42 mV p-p at 100 uA
.ends daub_rect
