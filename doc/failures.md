# Design failures

Each failure met while building DAUB: symptom, cause, fix. Figures are runs of the named bench at the
named corner, on the schematic unless the entry says the comparator was drawn.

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
- **The rail-good tap had no well-defined DC solution at slow.** Symptom: blk_cmp's DC sweeps of the
  static trip found no trip at slow; the DC solution put the tap at 0.015 V. Cause: 54 fA in the
  eight-diode hv stack at ss, 0 C, below the simulator's own shunts. Widening the diodes could not span
  the range (an hv diode's current near threshold moves about 1900 times from ss, 0 C to ff, 70 C).
  Fix: eight lv PMOS diodes (spread about 280 times) fed from the rail through a capped hv source, with
  a precharge at enable: 84 pA at 1.6 V (slow), 268 nW at 3.3 V (fast), DC sweeps clean at every
  corner (blk_cmp).
- **The rail-good detector's tail ran out of headroom** once the vref side was narrowed: the falling
  threshold dropped to 1.46 V on the 0.1 V/us ramp (blk_cmp, typ), because the 2/2 um pair at 0.6 V
  left about 0.1 V for the tail. Fix: a wide 1 um pair.
- **A latching rail-good detector lagged worse** (falling at 1.44 V on the ramp, typ): its large PMOS
  loads took longer to regenerate than the plain mirror took to slew. Fix: the mirror load kept, its
  hysteresis device driven from rb so that the feedback starts as rb leaves the rail, and the tail at
  115 nA; thresholds on the ramp 1.537-1.592 V falling and 1.678-1.719 V rising over the corners.
- **Flag valid 877 ns after enable at fast, 1.8 V** (enable bench). Cause: enb_r falls 35 ns after en_r
  rises, and the boost window, timed from en_r, was over 26 ns after the boost began, leaving Vg at
  0.23 V to climb on the load current. Fix: the window is timed from enb_r and its capacitor is larger:
  409 ns.
- **Step delay 353 ns at fast, 3.3 V, code 15 from the rail** (step bench). Cause: the V_fb fall kicked
  vcg down by 0.2 V through MS1, and at 1.05 V vcg left the series switches almost off at a 450 mV tap
  for about 100 ns. Fix: vcg on two long diodes (1.19-1.53 V) with a cmim, MS1 and MS2 at half their
  width: 170 ns.
- **The first latching second stage was slow** (blk_cmp dly_fall 147 ns, typ): 1/1 um latch loads took
  80 ns to flip. Fix: 0.5/0.5 um loads: 79-90 ns over the corners.
- **Runs stopped with "timestep too small" at decisions** (trip250, 3 of 30 samples at typ, on vfb at the
  trip; step at fast, 1.8 V, on vbn as V_fb returned to the rail; search at typ with KLU, on vref).
  Causes: with MS1 at 1 um the trip lanes' V_fb, which has no pad capacitance behind its 10 kOhm, was
  left with about 1 fF; the o4 limiter, a vbn slave, jumped its drain at every OK decision and kicked
  vbn; the 2x cross-coupled latch snapped harder than the solver followed. Fix: MS1 and MS2 at 2 um,
  the o4 limiter on vcg (with o4 held low while disabled), cross-coupled loads at 1.5x.
- **44 uA rail spikes at each slow decision** (cross bench, fast, 9.8 uW in the worst 1 us window). Cause:
  the current-limited o4 fell slowly and the NOR conducted through its pull-up meanwhile. Fix: the
  NOR's pull-up is limited too: 8.2 uW, spikes below 4 uA.
- **The fail state cost 230 nA more than the OK state** with a 1:1 pull-down mirror (cross bench, fast,
  7.2 uW held below the trip). Fix: the nb side mirrors at half: 95 nA.
- **Enlarged timer slaves delayed rdy_r to 511 ns** (blk_cmp t_rdy_ns, typ; row 450 ns): a long slave
  carries less than a short one of the same W/L. Fix: widths re-tuned: 326 ns.
- **Open: Vg settles later after enable** (blk_cmp t_vg_ns 385, 353 and 1116 ns at typ, slow and fast on
  the schematic; 1762, 1895 and 1521 ns on the drawn comparator with the d1 clamp, CI run of b90d04a;
  873, 620 and 940 ns with the vp2 boost and the stronger window boosts, CI run of 1ec0cd5; budget
  250 ns). Cause: the drain-switched vbn slaves kick vbn by up to +46 mV at enable, and the timer
  slaves dip it by 12-17 mV as their nodes reach 0 and they enter triode; Vg follows, common to M1 and
  M2, and vcg's slow decay after its boost moves Vg and vthi alike. Neither moves the trip, and the
  enable rows are met. Attempts: the Vg boost doubled (one sample, tail unchanged); the vp boost doubled
  (kept: Vg 26 mV rather than 57 mV high 200 ns after enable, tail unchanged); the timer slaves at a
  quarter of their area (vbn dip 3 mV, t_vg 851 ns at fast by hand; not kept, because it moves the
  ready timer). Listed as cmp_vg_settle.
- **The step bench stopped at fast, 3.3 V** ("timestep too small" on vfb as the flag rose, with KLU).
  Fix: the step deck uses the default sparse solver: 170 ns, same run time.

- **The ladder's current was set by the tap current, not by accuracy** (blk_ladder, typ: 111 nA into the
  tap at a decision and 206 nA with V_fb at the rail, on a 135 kOhm string drawing 2.7 uW). Cause: the
  reference branch ran at M1's current, and the d1 clamp emptied M1's whole load into the tap whenever
  V_fb was high, so a string of higher resistance would also have moved the tap with the comparator's
  state (2.4 mV between the OK and fail states at 34 kOhm; about 10 mV at 150 kOhm, against the
  decision). Fix: the clamp became a PMOS from d1 to vss with its gate on vthi, in its own n-well, so
  none of its current enters the tap (24.5 nA in every state, code 5, xtrip by hand).
- **The reference side at a quarter of the current missed the trip by up to 7 mV** (trip bench by hand,
  typ: -2.6 mV at code 0 to -6.9 mV at code 15). Cause: the current ratio came from devices of unequal
  length (two load units in series, feeds at four times the length, isolation switches at a quarter of
  the width): 4.7 to 5.4 where 3.8 was wanted. Fix: every device of the reference side is one unit of
  its sense-side twin, which has several of the same unit: worst trip error 1.3 mV over the corners and
  rails (trip bench, schematic).
- **A feed that lost its headroom moved the high codes at slow** (codes 13 and 14 at -5.3 and -5.6 mV,
  code 15 with no trip, slow, 1.8 V, by hand). Cause: vgh, one Vgs above Vg, reached the rail and its
  feed fell while its twin on d1 did not. A twin through a diode matched to XGH kept the ratio but hung
  the diode node's 23 fF of drawn wiring on d1 (decision at slow 1329 ns, fail edge, drawn), and slowed
  the flag after enable in a mismatch sample at fast, 1.8 V (2810 ns), as it had once before. Fix: the
  twin feeds d1 directly again and XGH is four times wider, so vgh clears a 1.8 V rail.
- **The enable edge stopped the block bench** ("timestep too small" at the enable edge, blk_cmp, typ).
  Cause: the new clamp's switch XCLS was gated by vcg, which rises slowly, while the clamp PMOS sat fully
  on with d1 at the rail. Fix: XCLS and the twin's switch on en_r.
- **The quarter-current reference side was too slow for the search** (decision bench with estimated
  wiring: fail edge 740-772 ns; drawn, before the fix below: 880-1329 ns against 800 ns). Cause: at a code
  step Vg follows the tap on M2's current alone (24 nA), and a V_fb fall from the rail kicks Vg through
  M1's overlap capacitance, which the same current restores. A bootstrap capacitor from Vg to vthi made
  the fall from the rail faster and the decisions slower. Fix: the reference side at a third (37 nA), a
  string of 450 kOhm for the larger tap current, the d1 routing shortened and the diode twin removed
  (above): 604-693 ns at the three corners (drawn).
- **A 5 mV decision crept across the latch** (blk_cmp-style steps by hand: d1 crossed Vg after 519 ns
  and the second stage flipped 515 ns later). Cause: at 5 mV the d1 clamp left d1 only 32 mV past Vg,
  and the 1.5x latch needed 15-18 mV of it; d1 also started 0.24 V below Vg, because the fail-side clamp
  was a fortieth of XGH and its one load unit of current ran out at 12 mV of overdrive. Fix: the latch
  at 1.1x with 0.6/1 um inputs, the fail-side clamp at half of XGH's W/L with about 60 nA, the OK-side
  clamp at 0.3/1.5 um.
- **The fall from the rail missed the comparator's 200 ns on the drawn cell** (blk_cmp, fast, 213 ns;
  the estimate with the old cell's wiring gave 147 ns). Cause: the second stage's 283 nA tail and o3's
  fall through a half-current mirror. Fix: tail 0.42 uA, the nb side mirrored at two thirds into a
  wider pull-down: 181-190 ns (drawn).
- **A one-unit vp master, tried to save power, broke the enable.** A diode of 0.3/7.5 um at 37 nA first
  ran denser than the old pair, so every vp slave conducted 18 % more (power 6.35 uW at typ, drawn); at
  0.3/6 um it saved 0.3 uW, but the window's vp boost, sized for two diodes, then pulled vp much lower and
  the loads drove Vg past its level at code 15: a false fail for 1.18 us after enable (enable, slow,
  1.8 V), enable_valid_mc up to 2347 ns and two wrong flags on the whole channel at typ (drawn). Fix: the
  master and its two diodes restored.
- **A fall of V_fb from the rail soon after enable, and at 70 C, missed 400 ns** (step bench with first
  falls 1 and 40 us after an enable with V_fb at the rail, comparator of 47f05c6, drawn: code 0 at typ,
  3.3 V in 430.8 ns 1 us after enable and 338.5 ns 40 us after; code 15 at fast in 1.07 us 1 us after
  enable and code 0 at tt, 70 C in 408 ns when settled, by hand). The step and comparator benches had
  made every fall from the rail 1.5 us after a fail decision. Four causes added up. The enable edge
  lifted vp2 0.36 V above the rail, and its 26 nA slave took about 2 us to bring it down, so vcg
  sagged (to 0.88 V at fast, which pinched the series switches at code 15), vgh and d1's twin went
  unfed, and s0 stayed where vcg's boost had left it. With V_fb at the rail s0 crept up to vcg, so a
  fall swung M1's source by 1.24 V and kicked Vg down 68 mV, most of the 50 mV overdrive. The second
  stage's 0.6/1 um inputs put their common source at 45-65 mV as d1 crossed Vg at code 0, with the
  tail in triode. nm rose from below 0 V before o3 could fall. Fix: a vp2 boost in the window, a
  diode-limited 52 nA sink on s0 (0.75 V, kick 45 mV), the inputs at 2/0.5 um and a few nA of prebias
  in nm: step_delay 253-299 ns over the corners and rails, the code-0 fall 1 us after enable within
  1.1 ns of the one 40 us after, or sooner (CI runs of ff8eb84 and 1ec0cd5, drawn). Tried and dropped:
  o3's pull-up at half (5 ns faster, OK edge 100 ns slower), inputs at 5/0.5 um (slower than 2/0.5 um),
  vcg's boost at half to cut s0's start (vcg at 0.9 V 300 ns after enable at ss, 70 C, 1.8 V, and code
  15 read fail with V_fb at the rail).
- **Those fixes spread the code-15 enable at fast, 1.8 V under mismatch** (enable_short, 10 samples: up
  to 1102 ns against 1 us; a one-lane copy with V_fb 50 mV below the code-15 trip, 20 samples: 407 to
  1646 ns, against 409 to 719 ns on 47f05c6; without the s0 sink up to 1080 ns, without the vp2 boost up
  to 1276 ns). Cause: at fast the window leaves about 80 ns once gbd has settled, and at code 15 Vg has
  to climb 1 V in it. A weak draw of the boost mirror left Vg a few hundred mV short, and its load
  alone then lifts it at about 0.2 V/us. Fix: the Vg boost at five times XGBD, vcg's at four times and
  vgh's lift at 1 um: 407-438 ns in the 20 samples (drawn, by signoff sim).
- **The decision bench's code-5 thresholds were read before the comparator had settled** (decision,
  slow: fail threshold 249.13 mV about 7 us after enable, 250.23 mV settled; hysteresis 3.2 against
  2.1 mV). Cause: vp2's slow fall after enable (above) held the trip about 1 mV low for several
  microseconds, and the code-5 ramp runs 2.5-27 us after enable, so its 5 mV decision had 6.1 mV of
  overdrive. With vp2 boosted the reading is the settled one, and decision_fail at slow rose from 681
  to 749.5 ns against 800 ns (by signoff sim, drawn); codes 6, 13 and 14, read later, did not move.
- **CI failed on the power bench at fast** (CI run of ff8eb84: "timestep too small" on the POR's pnp
  at 0.89 us as the supplies ramped, so ifb had no value at fast). Cause: the bench ran at ngspice's
  default trtol of 7, which the other whole-monitor benches had left for the same stop on the POR's
  pnp; it had run with the comparator of eed6181 and stopped with that of ff8eb84. Fix: trtol 1, as in
  those benches; power and ifb at typ and slow unchanged to the printed digit.
- **The comparator's fixes doubled CI's processor time** (CI run of ff8eb84: 3985 s, 26,850 s of
  processor time, against 1865 s and 12,170 s on eed6181). Causes: the step bench ran 120.5 us with
  two falls 40 us after enable and its mismatch row ran on both rails, and the boosts after enable add
  time points (short enable bench at fast, 1.8 V: 2278 against 1802, 26 % more, all in the microsecond
  after enable; counted by hand on that bench alone). Fix: the code-15 fall 40 us
  after enable dropped (within 1.8 ns of code 15's fall after a fail in all 26 runs) and the step
  mismatch row on 1.8 V alone (each sample slower there): 3335 s and 22,200 s (CI run of 1ec0cd5).
  Still above the aim; listed as ci_time.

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

## Deglitcher and bench parts

- **Deglitcher drew 22-39 nA at fast.** Cause: standard-cell leakage and short 1.2 V switches. Fix:
  hand-made gates (hv NMOS, lv PMOS with L >= 0.5 um): at most 4.1 nA (blk_dg, fast).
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
- **CI took about 53 minutes on 8 cores** (the landed run of 612c8f4; 3159 s in the CI run of 0c2e65a
  with other work on the machine), above the 45 minutes aimed at. The ten enable mismatch samples, the
  26 step runs and the six 1 ms enable runs take 60, 50 and 40 minutes of processor time. Attempts, each
  on a clean clone or on the runs' own decks: reltol 1e-3 in the step and enable benches halved their
  time and moved the figures by 0.1 ns (step) and 6 ns (enable), but in the CI run of 0c2e65a one step
  sample at fast, 1.8 V stopped at 6.8 us ("timestep too small" on vref), and in a signoff sim run one
  enable sample stopped in the enable glue gate at 22.6 us; trtol 7 in the short enable bench stopped one of ten
  samples at 0.89 us (the POR's pnp, as in the 1 ms run). Kept: 20 ns steps in the step bench at
  reltol 1e-4 (260.47 against 260.37 ns, 15 % less time). Not met; the benches keep their tolerances.
- **The sequencer ran its search at twice the clock's rate around the model** (bench seq by hand,
  typ: code 3 on trial one clock after start, done at 9.5 us rather than 16.5 us, serial_valid low
  when read). Cause: the adc_bridge in front of d_cosim had two thresholds (0.4 and 0.6 of vdd), and
  between them it gives an unknown level, which Verilog takes as a second rising edge (0 to x, then x
  to 1). Fix: one threshold at vdd/2; the search then returns 5 at 260 mV with its edges 1 us apart.

- **The rail-shift bench printed 4 mV for shifts of 0.3 mV** (railshift, fast, by hand). Cause: ngspice's
  `compose ... values` read a list of negative numbers as one subtraction. Fix: the worst shift is kept
  as the run goes, and each code's shift is printed in its lane.
- **Convergence stops moved with every resize of the comparator** ("timestep too small": decision at
  slow on atest and vbn; trip250 samples 7 at typ and 2 at fast on V_fb). The same runs finish with any
  of several tolerances. Kept: the decision deck at trtol 2 and 20 ns steps, trip250 with KLU as in the
  trip bench (the trip moves by under 0.01 mV).
- **A step mismatch sample stopped at fast, 1.8 V** ("timestep too small" on V_fb at 8.35 us, sample 2,
  as the flag rose after the step from the rail at code 0; signoff run of daub.toml on the working tree of
  e6d4eb3). The same deck finished with trtol 3, with a 10 ns step ceiling or with abstol 0.1 pA; no
  circuit cause was found. Kept: abstol 0.1 pA in the step bench. The 20 fast samples then gave 290-397
  ns and the six nominal runs 310-367 ns (`signoff sim` of step, extracted comparator).

- **Ramp lag read as hysteresis** (decision bench, code 5, typ: 3.7 mV at 2 mV/us, 2.2 mV at 1 mV/us and
  1.4 mV at 0.5 mV/us), although halving 2 mV/us moved the thresholds by under 1 mV. Decisions placed 5 mV
  past such thresholds sat nearer 6.5 mV past the static ones. Fix: the decision bench's threshold
  ramps run at 1 mV/us.
- **A comparison in a control block failed silently.** `let good = (a < b) and ...` gave "RHS invalid"
  and a later test passed, because ngspice's `let` reads `<` and `>` as redirection. Fix: `lt` and `gt`,
  with the flag preset to failure.

## Model and sequencer

- **The model's Schmitt trigger switched up to 9 ns early** (model's own deglitcher deck, during the
  fit's development, `signoff sim`). Cause: thresholds that moved with the state (positive feedback)
  let ngspice's Newton iteration jump to the other branch on long time steps. Fix: a set-reset state held
  between the two thresholds, which switches at the threshold itself.
- **The model bench's transistor run stopped at slow** with the ladder fault planted ("timestep too
  small" on en just after enable, 20 ns steps). Fix: 10 ns steps, and one retry at 4 ns when the run
  still stops early; the fault then fails row model_trip_abs at every corner (CI run of ca33589).
- **The model's flag released too late at the end of each pulse** on the model's whole-channel train
  (model sweeps, by `signoff sim` and the sweep script). Cause: the transistors' recovery from a fail
  is shorter on a drooped rail (397 ns at 2.2 V against 455 ns at 3.3 V, typ). Fix: the rise's t0
  follows the rail, fitted from a second rail level.

- **The d_cosim bench returned no code** ("the sequencer did not finish"; the log warned "mismatched
  XSPICE/co-simulator input counts: 4/0"). Cause: ngspice lowercases the deck, the quoted `sim_args` path
  too, and a run folder with a capital letter pointed it at no file, so d_cosim ran with no ports. Fix:
  the Icarus image is named relative to the run folder.
- **An `alter` of a code pin inside a `foreach` did nothing** (transistor search bench). Cause: ngspice
  read `$k[` as an index into a variable. Fix: the device form `alter vca$k pwl = [...]`, and a check that
  the code pins hold the trial code before each flag is read.
- **The search took eight clocks.** Cause: `flag` was treated as asynchronous and passed through two
  flops. Fix: one flop takes each decision at the edge after its trial code, and `flag` is constrained as
  an 800 ns input delay (four clocks, rtl bench).

## Power-on reset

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
- **6 of 30 samples released at 0.35-0.39 V** (por, typ, 1 ms ramp; re-assert sigma 24 mV, one sample at
  0.740 V at fast). Cause: the delta-Vbe cell turned 1 mV of comparator offset into 6.7 mV of trip, the
  pair and mirror had 3.4 mV of sigma, and low-supply reset rested on a 1.7 mV built-in offset. Fix: a
  cell of ratio 48 with equal branches (gain about 4), a 60 um2 pair with one long mirror, and a lockout
  of its own below about 0.6 V.
- **Trip sigma 14.7 mV with a symmetric comparator** (DC sweeps, 30 samples, typ). Cause: three small
  current mirrors, each referred to the input almost one to one. Fix: one long mirror, then a second
  stage that compares the first stage's output with its diode, so its own offset is divided by the first
  stage's gain: 6.3 mV over 100 samples.
- **The cell alone lagged 24-29 mV on the 10 us ramp** (typ and slow, ratio 24 with R1' = 2 R1). Cause:
  the rhigh chains' own capacitance, which grows with the square of their resistance. Fix: equal
  branches (13-16 mV), then cmim capacitors from vdd to x and e1, which make the cell a compensated
  divider (within 3 mV at every corner).
- **Release 45-55 mV late on the 10 us ramp** (slow). Cause: the first stage's output had to swing about
  0.3 V on 15 fF with a few tens of nA before the inverter moved. Fix: clamps that keep out1 within
  0.2-0.3 V of diode, a second stage that trips at the first stage's balance, and a 2-unit tail:
  39-44 mV at slow, 21-22 mV at fast.
- **Lockout released at 0.34 V** (fast; 0.46 V typ). Cause: a 1/1 um hv NMOS against a long lv PMOS pulls
  down right at its threshold. Fix: a much weaker hv device (0.15/8 um): 0.54 V (fast), 0.65 V (typ) and
  0.74 V (slow) on the 1 ms ramp.
- **Lockout latched open: a DC sweep released at 0.39 V** (1 of 100 samples, typ). Cause: its pull-up
  was gated by por_n, so a por_n that rose at low supply switched the lockout off. Fix: an always-on
  pull-up of 120 um of lv PMOS, 50 nA at 1.2 V; no sample of 100 at any corner released early.
- **The second stage drew 0.2 uA more with the longer mirror** (typ). Cause: its 1 um copy of the
  mirror's 8 um diode ran at several times the diode's current. Fix: 2 um copies (0.98 uA in all).
- **The comparator reads "release" while it starts** (slow, 10 us ramp, 0.61-0.67 V; typ, 0.52-0.57 V).
  Cause: the long mirror's diode node falls past out1 before the mirror follows. Not fixed: it stays
  about 0.1 V inside the lockout, which holds por_n low up to 0.77 V (slow) and 0.68 V (typ) there.
- **"Timestep too small" at a pnp on the 1 ms ramp** (1 of 30 samples at typ and at fast, and some
  nominal runs of early drafts). Cause: the kit pnp's base resistance depends on its current with
  irb = 1 fA, so at any working current the model sits where its tangent diverges; the step control gave
  up at the comparator's edge. With the base resistance removed from a copy of the model the same run
  finished. Fix: the bench sets trtol=1 (about 40 % more run time); all 180 mismatch runs (30 samples,
  three corners, both ramps) then finished.

## Layout

- **The test switch's gate pads broke Metal1 space** (daub_tsw, M1.b, 0.175 um against 0.18 um) once the
  via helper grew every Metal1 landing by 10 nm on each side for Metal1 area. Fix: the landing grows
  sideways only.
- **The drawn comparator was three times slower than its schematic** (blk_cmp, slow: fall to fail 228 ns
  against 73 ns, ready 1146 ns against 331 ns; step at fast 364 ns against 165 ns). Cause: the wiring of
  the first floorplan, 720 fF in all, on nodes that carry 50-200 nA. Runs with the wiring of one group of
  nets removed at a time named the culprits: the latch nodes na, nb, cs and nm (fall 225 to 89 ns), the
  timer logic q, q2 and r1 behind 0.3/1 um pull-ups (ready 605 to 234 ns), the ready timer's node tr, and
  the rail-good nodes rt, st, rb and rm. Fix, in turn: spines placed amid their own columns across the
  cap rows, the timing capacitors' row beside the timer rows, the NOR beside the second stage, switching
  nets kept off each other's tracks (0.72 pF to 0.60 pF of wiring); the second-stage tail from 189 to
  283 nA, 1/0.5 um pull-ups in the timer logic, the window capacitor cut to 2.6 um and the ready timer's
  removed, so that each timer's capacitance with its wiring is what the schematic had; the vcg cmim
  removed, since the net's own wiring is larger. Drawn: comparator fall 160-176 ns and step 262-301 ns
  over the corners (CI run of 242dbdd).
- **Rail-good lagged 1 us and its falling threshold dropped to 1.44 V** (blk_cmp, slow, drawn; supplies
  phase 3 at slow flagged 0.2 us late). Cause: 26 fF of wiring from the tap to vss put the capacitive
  divider's ratio below 3/8, and the detector's 0.3/5 um mirror and tail were slow on the drawn rb and
  rm. A larger trim capacitor made it worse (tap 27 mV high at 1.5 V). Fix: the trim kept at 2.9 um, the
  mirror at 0.3/2.5 um and the tail at 143 nA: the supplies bench passes at every corner, and the falling
  threshold on the ramp is 1.47 V at slow and 1.57 V at fast (blk_cmp, drawn).
- **The stack current could not be read from the drawn cell** (blk_cmp: "no such variable" at fast).
  Cause: the bench probed the bottom and top stack devices by instance name, and extraction renumbers
  them. Fix: diode replicas of the same size across buffered copies of the end elements' voltages.
- **"Timestep too small" on V_fb at 1.7 us** (enable, fast, 3.3 V rail, drawn). Cause: 2 us steps
  through start-up once the comparator's nodes carried their wiring. Fix: breakpoints every 0.2 us up to
  5 us in the enable lanes (trtol 1, which also cured it, was later added for the POR's pnp).
- **Ready came 460 ns after enable at slow** (cmp_ready, CI run of 242dbdd, drawn; row 450 ns). Cause:
  the ready timer's 94 nA on its wiring alone. Fix: its slave at 1.2 um, 113 nA: 428 ns at typ and 436
  ns at slow (blk_cmp by signoff sim).
- **A trip mismatch sample stopped at its decision** (trip250, typ, samples 13 and 8 on two layouts,
  "timestep too small" on V_fb), even with V_fb's 100 fF pad load added to the trip lanes. Fix: trtol 1
  for that deck; sample 1 trips at 249.256 mV against 249.246 mV without it, and all 30 finish.
- **Four runs stopped in the CI run of cf93589** ("timestep too small": trip at slow, 3.3 V at 0.27 us on
  V_fb; enable at fast, 3.3 V at 0.89 us in the POR's pnp; a step sample at fast, 3.3 V at 15 us on vref;
  one enable_short sample), after a change of one device's width moved the comparator's wiring. Fix:
  trtol 1 in the trip, step and enable decks, as in the POR's bench; rerun by hand, the step sample
  gives 263 ns, the trip run at slow, 3.3 V a worst error of 1.96 mV, and the 1 ms enable run at fast,
  3.3 V 508 ns.
- **False flags after enable under mismatch** (enable_valid_mc, fast, 1.8 V, CI run of 242dbdd, drawn:
  7 of 10 samples at 1.35-1.78 us; nominal 547 ns). The comparator's own output stayed OK: waveforms of
  one sample (seed 1) showed d1 above Vg and o3 high throughout while ok_r fell from 1.3 to 1.8 us,
  because rail-good read bad. Cause: vp2, the gate line of the stack feed, starts at the rail, is kicked
  above it at enable and comes down on 26 nA in about a microsecond; the starved feed let st sag from
  1.80 to 1.57 V, and rt fell 14 mV below vref. The earlier reading (Vg settling) was wrong, and the
  doubled Vg boost tried on it did not help. A vp2 boost in the window cured the sag but slowed the ready
  timer (463 ns at typ, 485 ns at slow). Fix: the stack feed hangs on vp, which the window boosts, at
  0.5/3 um (115 nA): st stays above 1.76 V and rt above 0.652 V at fast, 1.8 V (by hand, nominal), and
  the ten samples are valid at 581-686 ns (CI run of b90d04a).
- **Rail-good read a falling rail late once vp2 carried more** (blk_cmp t_rg_bad_1v6_ns at typ 498 ns to
  1033 ns, drawn, by hand on copies of blk_cmp's run folder). Cause: two more gates and 6 fF more wiring on vp2, which follows a falling rail only on
  its 26 nA, so the feed stayed off in reverse and st stayed 0.3 V above a rail at 1.5 V. Fix: the feed
  on vp, as above: 567 ns at typ, 362 ns at fast and 1086 ns at slow (CI run of b90d04a; the supplies bench at slow passes).
- **The OK-going decision at 10 mV took about 1 us** (blk_cmp dly_rise10_ns 990-1100 ns, drawn), so the
  transistor search at 1 MHz returned codes 4 and 12 at typ. Causes: on the fail side d1 fell about 0.6 V
  below Vg, and 10 mV of overdrive leaves some 25 nA to lift it; after d1 crossed Vg, o3, o4 and the NOR
  took another 440 ns, because o3's pull-up (twice the na side) fought XNMO, whose gate o3's own rise
  holds up, and the o4 and NOR limits were small. Moving d1's tracks away from Vg and a smaller second-
  stage pair changed nothing; halving d1's wiring gave 806 ns. Fix: a fail-side clamp (XFC on vgh, one
  load unit of current) holds d1 about 0.15 V below Vg; o3's pull-up at four times the na side, the o4
  limit and the NOR's pull-up doubled. blk_cmp dly_rise10_ns 461 ns at typ, 414 ns at slow, 487 ns at
  fast; the search returns 5 and 13 at every corner (CI run of b90d04a), the flag at typ falling 500 ns
  before it is read.
- **Ready came at 619 ns once the clamp was drawn** (by hand, typ, drawn). Cause: the two new devices at
  the left of the second-stage row moved vbn's spine, placed amid its columns, next to enb_r's: 6.5 fF
  between them kicked vbn at enable and slowed every timer. Fix: the new devices beside the second-stage
  pair, so vbn's columns keep their place, and vbn and d1 keep an empty column on each side of their
  spines: ready 411 ns at typ and 427 ns at slow (blk_cmp).
- **Open: a slow decision costs 11.5 uW over 1 us at fast and 9.07 uW at typ** (cross, CI run of
  b90d04a, drawn; row 9 uW; 10.7 and 8.6 uW in the CI run of 242dbdd). The steady power at fast is
  already 8.84 uW: 3.1 uW from the rail, 2.5 uW from the POR's supply and 2.7 uW in the ladder from
  vref. A decision adds about 1.1 uA from vdd for 1 us, which is the deglitcher charging its 0.66 pF to
  1.32 V (1.15 pJ each fail), and about 0.3 uA from the rail in the output stages. Attempts: the NOR's
  pull-up limited (schematic, 9.8 to 8.2 uW); the second-stage and rail-good tails cut back (drawn, 11.1
  to 10.6 uW); o3's pull-up, the o4 limit and the NOR's pull-up made stronger for the search (drawn,
  11.5 uW). The row leaves 0.2 pJ for a decision at fast, less than the deglitcher's capacitor takes
  alone; at typ the stronger output stages and the larger rail-good feed cost the last 0.5 uW.
- **Open: trip error of 6.0 mV at slow, 1.8 V on the high codes; the drawn fix broke enable under
  mismatch** (trip, CI run of b90d04a, drawn; 3.3 mV before the clamp; row 25 mV). Cause: at code 15 on a 1.8 V rail vgh would sit above the rail,
  so XGHP's feed into Vg falls while its twin still feeds d1, and the comparator reads OK about 3 mV
  lower. With a diode matched to XGH added to the extracted netlist by hand (no wiring on its new node),
  the trip bench at slow, 1.8 V gave 2.04 mV worst and a DNL of 0.012 LSB. Drawn in commit 0c2e65a (XGD
  beside XGH, a vgt spine): the CI run of 0c2e65a gave trip_error 3.43 mV worst (2.06 mV at slow, 1.8 V),
  DRC 0 and LVS match, but enable_valid_mc missed in one of ten samples (sample 7, fast, 1.8 V: code 15,
  V_fb 50 mV under vth, flag valid 1349 ns; 1329 ns at reltol 1e-4). By hand on that sample's extracted
  netlist: the old twin straight into d1 gives 553 ns, the twin and its diode both removed 587 ns, the
  diode at 0.3 um wide 1346 ns, and the diode's 5.3 fF to enb_r removed 1346 ns. With the diode in, Vg
  and vgh rise more slowly in the first 200 ns after enable (vgh 0.90 against 1.19 V), and d1 stays
  near the rail for a microsecond, while vp2 is still above the rail and both feeds are off; the
  mechanism is not found. Reverted to the twin straight into d1 (the design of b90d04a), which meets
  every row; the 6.0 mV at slow, 1.8 V stands against the 25 mV limit.
- **The clamp PMOS in its own n-well broke two rules** (daub_cmp, NW.e1, TGO.a: the n-well tie inside
  the device's ThickGateOx). Fix: an hv device's tie is placed 0.45 um outside its ThickGateOx.
- **The comparator's load row broke LU.a** (P+ active more than 20 um from an n-well tie) once the loads
  were 7.5 um long. Fix: a tie after every second load.
- **The 6.4 um timer capacitors broke M5.b and TM1.b** in a cap row whose slots are 5.2 um. Fix: a slot is
  never narrower than its capacitor.
- **The comparator's first row broke LU.b** (daub_cmp, GDS of 55a4fea: parts of the N+ active of XV2N
  and XV2E up to 21.5 um from a substrate tie, a marker at (32.217, 0.25); the kit's KLayout deck passed
  it, since it flags only an active that no tie's 20 um region touches). Cause: the row's eleven
  devices, 51 um of them, had ties only at their ends. Fix: a tie between XNPBE and XV2N; the farthest
  part of any N+ active is then 17.4 um from a tie (GDS of a085ab0; a point-sampling script on the GDS,
  outside the project).
