# Design failures

Each failure met while building DAUB: symptom, cause, fix. Figures are schematic-level runs of the
named bench at the named corner.

## Level shifters and ladder

- **daub_lsup followed the rail up at power-up.** Symptom: with vdd absent, out_r followed a 1 us rail
  ramp up to 1.8 V (blk_lsup, typ). Cause: a symmetric cross-coupled latch; the slower node lagged and the
  latch resolved "on". Fix: the off-side PMOS is 4x the on-side in W/L and a 10 fF cmim from the rail holds
  the latch node, so it powers up off; the remaining bump is 0.27-0.42 V on out_r.
- **"Timestep too small" at the up-shifter's latch node.** Symptom: ngspice stopped at fast (one 60 um
  PMOS) and then at slow and typ (15-30 um segments). Cause: the long vdd-good pull-up's distributed
  channel as one device. Fix: six 10 um segments with 0.5 fF of wire each; clean at all three corners.
- **vdd-good pull-up too strong.** Symptom: a single vdd-gated PMOS needed about 2 mm of gate length to stay
  at or under 5 nA at 3.3 V. Fix: a diode in series; 3.6-4.1 nA with 120 um of length in all.
- **Brown-out reset of the up-shifter took 2.3 us at slow.** Cause: the reset NMOS (4 um) lost to the latch
  PMOS at 0.7 V (3 uA against 10 uA). Fix: NMOS 8 um, latch PMOS 0.15/6 um: 14 ns.
- **Ladder code-15 error of 2.4 mV at slow.** Cause: 1 um transmission gates carried the comparator's
  25 nA with too much resistance. Fix: 2 um gates: 1.5 mV (blk_ladder, slow).
- **Ladder ground switch leaked about 10 nA at fast 70 C** as a 1.2 V NMOS. Fix: an hv NMOS (60/0.45 um),
  about 0.1 nA.
- **vth at 0.6 V with vdd absent.** Symptom: the supplies bench measured vth 597 mV above an absent vdd
  (typ); blk_ladder showed 567-600 mV at every corner. Cause: the disabled ladder opened only its ground end,
  so the string floated up to vref, against the rule that vth stays below vdd + 0.1 V (DAUB architecture,
  section Modes and states). Fix: the string is grounded and cut at the vref end instead, by an lv PMOS
  (60/0.18 um) whose gate is driven from vref itself, so its off state needs no vdd; its n-well rises to
  the higher of vdd and vref when off, and an hv NMOS holds vth at vss. vth now 0.002 mV with vdd absent
  and 0.15 mV at a 0.7 V brown-out (blk_ladder, fast). Costs: disabled vdd current at fast 70 C rose from
  15.8 to 25.7 nA (gate leakage of the selector), and vref supplies about 25 nA with vdd absent.
- **Ladder switch gate stuck half on at slow brown-out** (first try, gate fed from the higher of vdd and
  vref). Cause: neither supply device conducts when vdd is near vref. Fix: the gate is driven from vref and
  the n-well lifted instead.

## Deglitcher, POR and bench parts

- **Deglitcher drew 22-39 nA at fast.** Cause: standard-cell leakage and short 1.2 V switches. Fix:
  hand-made gates (hv NMOS, lv PMOS with L >= 0.5 um): at most 4.1 nA (blk_dg, fast).
- **POR released at 0.45 V.** Cause: the 1.2 V pair and mirror had no headroom below about 0.85 V and then
  read "release". Fix: the mirror's diode moved to the other side, so lost headroom means reset, and an hv
  pair.
- **POR's delta-Vbe sign undefined below about 0.5 V.** Cause: the pnp currents sit below leakage there,
  and gates loaded one emitter node unevenly. Fix: a 5 % built-in offset toward reset and no bias gates on
  that node.
- **POR released at 0.59 V on the 10 us ramp.** Cause: about 600 fF of gates on one input node made it lag
  the other. Fix: a resistor tail and balanced input loads.
- **POR released at 0.6 V.** Cause: the gain stage's sink beat its PMOS at low vdd. Fix: an inverter with an
  hv series device that blocks it below about 0.6 V.
- **POR re-asserted at 0.717 V on the 10 us ramp.** Cause: a slow comparator. Fix: more tail current,
  smaller gates, less offset and less hysteresis (now 0.787-0.832 V on that ramp).
- **por_n at 0.55 vdd at slow for vdd 0.03-0.3 V on the 10 us ramp.** Cause: capacitive division while
  every device is still off. Fix: two 40 fF cmim capacitors hold por_n low.
- **"Timestep too small" at the POR's pnp, fast, 1 ms ramp.** It went away once the resistor chain's nets
  had their estimated wire capacitance; it is fragile and watched.
- **Sink knee 310-397 mV** (bench part). Cause: channel-length modulation at short L. Fix: L = 5 um; knee
  182-195 mV (blk_sink).
- **Rectifier rail only 3.04 V at 4.5 us** (bench part). Cause: slow light-load charge. Fix: start
  amplitude 4.3 V.
- **Deglitcher bench took over 6 minutes** with twelve copies stepping at 0.5 ns. Fix: one copy running the
  scenarios in sequence, 10 ns maximum step: about 30 s.

## Benches

- **Block benches' `.meas` lines were read as figures.** Every `name = value` line is judged, and `.meas`
  prints one. Fix: measures run in `.control` with `> /dev/null`; figures are printed with echo.
- **Netlist `.meas` results are not vectors in `.control`.** Symptom: the step bench stopped with "vector
  d0_near is not available" after its transient. Fix: the measures moved into `.control`.
- **Static trip by DC sweep did not converge.** Symptom: the trip bench ran over 11 minutes for one corner;
  every DC point fell back from gmin and source stepping to a transient operating point. Cause: the enable
  latch and the comparator's start-up logic have no unique DC solution. Fix: a transient ramp at 2 mV/us
  with a half-rate twin at code 5 (ramp_lag_mv, DR-10): 0.17-0.28 mV apart at typ, so the ramp is static.
- **Trip bench took 7 minutes at one corner.** Cause: 17 copies of the trip path (about 3,400 devices,
  PSP and r3_cmc models) evaluated at every step. Fix: KLU for that deck (4.7 minutes, the same trips to
  0.1 uV) and a shorter ramp window (+/- 30 mV).
