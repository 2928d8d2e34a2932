# Design failures

Each failure met while building DAUB: symptom, cause, fix. Figures are schematic-level runs of the
named bench at the named corner.

## Comparator

- **Vg took more than 1.5 us to rise at enable.** Cause: the boost was referenced to a load bias that itself
  started at the rail. Fix: a vbn-referenced boost mirror, on only in a timed window (blk_cmp).
- **False "fail" pulse after the boost.** Cause: Vg overshot while M1 was connected and pulled d1 low. Fix:
  M1 stays disconnected until about 80 ns after the window.
- **V_fb falling from the rail kicked Vg down 163 mV** (about 370 ns lost), through M1's source overlap
  capacitance. Fix: a series switch on M1's source gated at vcg (about 1.3 V), matched by the isolation
  switch on M2.
- **Decisions at +/-10 mV were slow** because d1 swung rail to rail (DR-5). Fix: a soft clamp of d1 into
  the tap with a twin on M2, so d1 stays about 0.15 V above Vg and the trip does not move.
- **Enable kicked vbn by -65 mV.** Cause: source-switched long slaves drew channel charge from it. Fix: the
  long slaves are switched at the drain; the boost uses short-L slaves.
- **Boost current flowed while disabled.** Fix: the boost signal is NOR(q, enb_r).
- **A follower boost could not reach Vg of 1.18 V at a 1.8 V rail at slow** and dumped gate charge into Vg.
  Fix: the timed PMOS-mirror boost with M1 disconnected.
- **Up to 25 uA near the trip.** Cause: the output node resting mid-rail. Fix: weak regeneration, a 4:1
  fail-branch mirror, and the small 25 nA sources moved to a second bias line.
- **Slow load bias** with 23 um2 of gates on it. Fix: non-matching sources moved to the second bias line and
  the loading compensation onto M2.
- **The 4:1 pair of the plan was too slow.** At 25-50 nA the reference side could not settle Vg within
  250 ns. Fix: 1:1 at about 100 nA each, with M2 12 % wider to offset the tap's rise by I2 R_th.
- **100 uA from the rail while disabled** (idle bench, typ, an intermediate draft): a branch of the draft
  comparator conducted with en_r low. Fixed in the comparator before its first cut (idle_rail 0.37 nA at
  fast in the first whole run).
- **Rail-good rested on raw device thresholds.** Symptom: the supplies bench saw flag 0 with vrail at 1.5 V
  (typ and fast); blk_cmp measured falling thresholds of 1.43 V (typ), 1.28 V (fast), 1.59 V (slow).
  Cause: a PMOS diode against an NMOS detector's threshold. Fix: a divider of eight identical
  diode-connected hv PMOS (each in its own well) with a 3/8 tap compared with the chip's 0.600 V vref
  (a new comparator port): 1.565-1.614 V falling and 1.700-1.725 V rising (blk_cmp, slow to fast).
- **That divider alone could not follow a ramp.** Cause: about 0.2 V a device near 1.6 V leaves pA (typ)
  and fA (slow) in the stack. Fix: cmim capacitors in the same 3:5 ratio hold the tap for anything faster
  than about a millisecond; the stack sets it at DC. A trim capacitor corrects about 26 fF of parasitic
  load on the tap (ratio 2.78/8 before).
- **The tap jumped to 3.47/8 at enable.** Cause: with the switch at the bottom the internal nodes floated at
  vrail while disabled. Fix: switch at the top; everything sits at vss when disabled.
- **Thresholds spread by the detector's lag** (1.52 V falling on a 0.1 V/us ramp against 1.57 V static).
  Fix: tail 54 nA and a 2.5x vref-side device, an offset of about +30 mV at the tap.
- **Open: the rail-good tap has no well-defined DC solution at slow.** Symptom: blk_cmp's DC sweeps of the
  static trip find no trip at slow; the DC solution puts the tap at 0.015 V (rail bad). Cause: fA stack
  currents at ss, 0 C. Transient benches start from the supplies' ramp and are not affected; a stronger DC
  path (a shorter stack with a built-in offset) is the next step. Well leakage, absent from the kit's
  models, would also act at these currents.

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
- **The up-shifter took 36 us to turn off after vdd loss at slow with a 1.8 V rail.** Cause: the <= 5 nA
  vdd-good pull-up (about 0.5 nA at ss, 0 C, 1.8 V) had to charge the latch's 25 fF node alone. Fix: the
  pull-up charges a 1.7 fF detector node instead; with vdd gone it trips at about 0.75 V, latches through a
  keeper and lifts the latch to off: 2.58 us at slow, under 0.1 us at a 3.3 V rail (blk_lsup). The pull-up
  draws only while vdd is up and the output is on (3.7-4.6 nA). A longer vdd-gated pull-up reached 0.94 us
  but put about 1 pF on vdd and raised the rail current; a 40 um one reached 2.2 us but drew 4.9 nA at fast.
- **Up-shifter detector started tripped in its bench.** Cause: no .ic on the detector node, so the figure
  measured nothing. Fix: the bench starts it where vdd leaves it.
- **160 nA at fast 70 C with vdd gone** (keeper fed through the long PMOS). Fix: keeper fed from the rail.
- **24 uA with vdd up at slow, 3.3 V** (an early keeper as strong as the vdd-gated hold-down). Fix: keeper
  10 um long, hold-down 0.3 um wide.
- **Ladder tap error of 5.77 mV at slow under the comparator's real load** (limit 5 mV). Symptom:
  blk_ladder max_err_mv 4.99 at typ, 5.77 at slow, 4.64 at fast and 5.06-5.68 mV at the crossings.
  Cause: the comparator's reference branch puts 93-97 nA into the tap, through up to 51 kOhm of string
  Thevenin resistance at typ (56 kOhm at slow) and, at code 15, slow, about 20 kOhm of selector, whose
  NMOS has only 0.63 V of Vgs there. Fix: 60 units of 1 x 8.4 um rppd (135 kOhm, 4.4 uA at typ) and
  4 um selector NMOS: 3.10, 3.22 and 2.98 mV at typ, slow and fast, 2.84-3.75 mV at the crossings.
  Costs: 0.9 uW more from vref at typ, and 10 nA more disabled vdd current at fast 70 C from gate
  tunnelling in the selector's 15 on NMOS (idle_vdd 58.6 nA, above the 50 nA budget, within the row).
- **Open: the trip now sits where the benches hold V_fb, and the comparator stumbles there.** With the
  lower tap resistance the code-5 trip moved from 251.6 to 249.8 mV at typ (trip250, no mismatch), as the
  +12 % M2 unit now slightly overcompensates the tap's rise. Symptoms: power p_uw 9.76 uW at typ (limit 9
  uW), because o3 rests at 2.5 V of a 3.3 V rail with V_fb held at 250.9 mV, about 1 mV above the trip; and
  "timestep too small" on node vfb at the comparator's decision in trip (typ, 3.3 V, code 13) and trip250
  (typ, sample 16 of 30). Cause: not the ladder. With the previous ladder the power bench also fails to
  finish with V_fb held at 252.5 or 253 mV. The trip lane feeds V_fb through 10 kOhm with none of the 100
  fF that the fixture puts there, the stiff node met before in the enable bench. Small changes to a failing
  run (no KLU, reltol 1e-3, a 50 ns step limit, 100 fF on V_fb) let it finish, with trips that agree within
  0.1 mV, and with 100 fF on V_fb and no KLU the trip bench finishes at typ on both rails. Next: a decision
  that snaps in the comparator, and the fixture's V_fb load in the trip lane.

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

- **The enable bench stopped at slow with a 3.3 V rail** ("timestep too small" on V_fb at 1.97 us, after
  KLU was taken out). Cause: V_fb carried only the pin's own few fF behind the bench's 10 kOhm, a stiff node
  while the comparator's series switch turned on. Fix: the fixture loads V_fb with 100 fF, the sink's
  drain, its wiring and the pad, which a real V_fb always has.

- **KLU stopped the enable and supplies benches.** Symptom: "timestep too small" inside the enable glue
  gate (sg13g2_and2_1's internal node) just after en rose (enable, typ and slow, 3 of 6 runs in a CI run)
  and as vdd returned from the brown-out (supplies, slow). Fix: those two decks use ngspice's default
  sparse solver; supplies at slow then ran clean with errors = 0. KLU stays in the trip deck, where it cut
  the run from 7 to 4.7 minutes with the same trips.

- **A transient that stopped early printed a passing figure.** Symptom: the enable bench at slow, 1.8 V
  stopped at 0.3 us with "timestep too small" on en_i and still printed valid_ns = 0 (the sign-off voided
  the run for the ngspice error). Fix: every bench checks that its transient reached its end and prints no
  figure otherwise; `rshunt = 1e12` (1 TOhm from each node, a few pA) in the simulator options cured the
  stop (valid_ns 612 ns there).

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

- **The whole-channel bench never ran the least headroom.** Symptom: at the slow corner the bench
  rectifier held the rail near 3.2 V (blk_rect vrail_pre 3.195 V, slow), the same scenario as at 3.3 V.
  Cause: a fixed envelope. Fix: the envelope follows the corner's rail; at slow the rail now falls from
  1.84 to 1.51 V over the pulse, the 50 kOhm channel is starved from the onset and the 30 kOhm channel
  crosses mid-pulse (DR-13).
- **The channel score counted rail-good's own flag as wrong.** Symptom: errors = 2 at slow (channel, 1.8 V
  rail): both flags stayed 1 for 1 us after the pulse, while the rail recovered from 1.51 V through
  rail-good's rising threshold (flags fell at a rail of about 1.74 V). Cause: the flag is 1 by design while
  the rail is below rail-good's rising threshold and for the detector's lag after it. Fix: the score
  counts a flag as right while the rail's carrier-cycle maximum is below 1.75 V and for 0.4 us after;
  errors = 0 (DR-13a).
- **"Timestep too small" at the rectifier's input node** (channel, slow, 1.8 V rail, at 17.2 us). Cause:
  the node between the coil's resistance and the diode carried only the diode's capacitance. Fix: 1 pF of
  coil self-capacitance and input pad on that node.
- **The ladder bench loaded the tap with a quarter of its real current.** Symptom: ladder_error 1.27 mV
  (slow) with a 25 nA stand-in; with daub_cmp itself on the tap it carries 93-97 nA at a decision and
  185-190 nA with V_fb at the rail, and the worst tap error is 5.77 mV at slow (code 15), 4.99 mV at typ
  and 4.64 mV at fast (blk_ladder). Cause: the stand-in modelled the reference branch at a quarter of its
  current and left out the clamp twin and the enable boost. Fix: the bench loads the tap with daub_cmp,
  enabled through daub_lsup, with V_fb 30 mV below each tap. The ladder row now misses at slow and is
  listed as open (DR-14).
- **The trip bench still took 10.5 minutes a run** (typ, 3.3 V rail, on a shared machine), and halving
  its simulated time saved nothing (10.5 minutes for 35 us against 70 us). Cause: 11,400 Newton
  iterations of 3,400 devices, because each of the seventeen copies' decisions held the time step of all
  of them down. Fix: one trip path runs the seventeen lanes as transients in turn (alterparam and reset):
  3.4 minutes a run on average over the three corners and two rails, with every trip within 0.02 mV of
  the old bench's. A window shortened as well stopped one trip250 mismatch sample ("timestep too small"
  on vbn) and saved no time, so the lanes keep their old timing.
- **The whole-channel bench took 15-17 minutes a run.** Cause: about 21,000 time points, set by the
  carrier's local truncation error. Fix: trtol 20 for that deck and 28 us in place of 30 us: 13,300 time
  points and 8.8 minutes at slow, with the same errors, expected and late_ns (0, 2 and 102 ns against 0,
  2 and 103 ns); the rail ends the pulse 11 mV lower, which moves the 30 kOhm channel's first flag
  0.9 us earlier, inside the band around vth where either level is right.
