# DAUB: per-channel compliance monitor with power-on reset (IHP SG13G2)

DAUB watches one output channel of a wirelessly powered intracortical visual-prosthesis stimulator. It
senses the drain of the channel's current sink, V_fb, at the source of a common-gate comparator whose twin
sits on a tap of an rppd ladder, and raises `flag` within 400 ns when the sink's headroom falls below a
programmed level of 150 + 20k mV (code k = 0..15). It watches the sink leaving saturation rather than the
rail against a divider, because the channel rail moves with the electrode's impedance. A hysteretic
power-on reset on its own pin holds the 1.2 V domain in reset. Logic runs from 1.08 to 1.32 V, the
channel rail from 1.8 to 3.3 V, over 0 to 70 C. Every block is hand-written SPICE on the kit's devices.

```
 vrail ─┬──────────────────────┬──────────────────────────┬────────────────┐
        │                      │                          │                │
 vfb ─┬─┼──► daub_cmp ── ok_r ─┼─► daub_ls ── ok ──┐                       │
      │ │    CG pair (hv),     │                   ├─► daub_dg ──► flag    │
      │ │    rail-good,  rdy_r ┼─► daub_ls ── rdy ─┤   RC + Schmitt,       │
      │ │    start-up boost    │                   │   start-up blank      │
      │ │         ▲ vth        │         en_i ─────┘                       │
      │ │    daub_ladder ◄── vref, code[3:0], en_i                         │
      │ └─── daub_tsw ◄── tst_r      daub_lsup x2: en_i → en_r, tst_i → tst_r
 atest┘                              glue: en_i = en · por_n, tst_i = test · por_n
                                     daub_por (vdd_por) ──► por_n
```

A loss of the rail while enabled raises `flag` too: the down-shifters force ok and rdy low when vrail is
absent, the comparator's rail-good forces ok_r low below its working range, and the deglitcher counts a
low rdy as a failure once the enable's start-up blank is over.

## Results

Figures from the CI run of commit b90d04a on 2026-12-21 (`bash .ci/run` on a clean clone: `signoff run`
on each configuration, signoff 1.6c, ngspice 45, the kit's tt/ss/ff corners). In that run the comparator
(daub_cmp) and the test switch (daub_tsw) were simulated from their **extracted** layouts (device sizes
and wiring capacitance, no wire resistance), and every other block from its **schematic**; signoff labels
such mixed figures "on the schematic". The column "first circuit" gives the same row from the CI run of
commit 9ea2b16 (2026-12-20), all schematic, before the repairs of the second review and the layout. The
worst value over the corners (and rails or ramps where the row has them) is given, with where it was found.

| row (specification) | limit | drawn core | where | first circuit |
|---|---|---|---|---|
| function_typ: whole channel, wrong or late flags | 0 | 0 (1 expected) | typ | 0 |
| channel: the same at every corner | 0 | 0 (1, 2, 1 expected) | typ, slow, fast | 0 |
| trip_error: worst of 16 codes | <= 25 mV | 6.04 mV (1) | slow, vrail 1.8 V | 3.42 mV |
| monotonic: smallest step | >= 0 mV | 18.79 mV | typ, vrail 1.8 V | 19.76 mV |
| dnl | <= 0.3 LSB | 0.061 LSB | typ, vrail 1.8 V | 0.018 LSB |
| trip_sigma: 250 mV trip, 30 samples | <= 6 mV | 2.23 mV (3-sigma -7.8 mV) | typ | 1.84 mV |
| step_delay: 50 mV past threshold | <= 400 ns | 298.5 ns | slow, vrail 1.8 V | 353 ns |
| enable_valid: flag valid after enable | <= 1000 ns | 694.5 ns | slow, vrail 3.3 V | 877 ns |
| idle_rail / idle_vdd / idle_vref | <= 100 nA each | 2.09 / 58.6 / 0.80 nA | fast, 70 C | 1.9 / 48.2 / 0.8 nA |
| power_enabled | <= 9 uW | 7.20 uW | typ | 5.24 uW |
| ifb: current from V_fb, any state | <= 200 nA | 161.5 nA (2) | fast | 97.1 nA |
| por_release: 10 us and 1 ms ramps | 0.80-1.05 V | 0.884-0.974 V | fast / slow | 0.896-0.995 V |
| por_reassert | >= 0.75 V | 0.823 V | fast, 10 us | 0.787 V |
| por_release_mc: 30 samples a ramp | 0.80-1.05 V | 0.901-0.958 V | typ | 0.348 V, missed (3) |
| por_reassert_mc: 30 samples a ramp | >= 0.75 V | 0.827 V | typ | 0.767 V (3) |
| area_cmp / area_tsw (stretch) | none | 11285 / 62.9 um2 | layout | not drawn |
| model_trip250: model against transistors, 250 mV trip | <= 5 mV | 0.60 mV (4) | slow | not built |
| seq_*, logic_*, flow_*, slack_* | | not built yet | | pending |

(1) 3.3 mV before the d1 clamp. At code 15 on a 1.8 V rail the clamp's gate node would sit above the
rail, so its feed into Vg falls while the twin feed into d1 does not (`doc/failures.md`). (2) 97 nA
before the clamp, which adds up to one load unit and the twin's 17 nA on the fail side. (3) From the CI
run of commit 4bb2f03 (schematic, the first POR); the rows were locked after 9ea2b16. (4) Not from
that CI run: `signoff sim signoff/daub.toml model --corner typ,slow,fast -j 1` on the model's branch,
comparator and test switch extracted; see the model's section below.

The project's own rows, same run (drawn core):

| row | limit | worst value | where |
|---|---|---|---|
| search_260_typ / search_420_typ: exact code at 1 MHz | 5 / 13 | 5 / 13 | typ |
| search_260 / search_420: within one code | 4-6 / 12-14 | 5 / 13 at every corner | all |
| supplies_errors, rail_collapse_flag | 0 | 0 | all |
| supplies_vth: vth above vdd with vdd low or absent | <= 100 mV | 0.0015 mV | fast |
| trip_ramp_lag | <= 1 mV | 0.69 mV | fast, vrail 1.8 V |
| cmp_delay / cmp_ready: comparator alone | <= 200 / 450 ns | 172.5 / 426.5 ns | fast / slow |
| cmp_rg_stack / cmp_rg_power / cmp_rg_mc | >= 60 pA / <= 500 nW / 0 | 83.9 pA / 406.5 nW / 0 (20 samples) | slow / fast / typ |
| step_delay_mc: 10 samples at fast, each rail | <= 400 ns | 353.9 ns | vrail 1.8 V |
| enable_valid_mc: 10 samples at fast | <= 1000 ns | 685.8 ns | vrail 1.8 V |
| cross_power: 1 us windows at slow decisions | <= 9 uW | **11.50 uW** (open; 9.07 uW at typ) | fast |
| ladder_error: taps with daub_cmp on them | <= 5 mV | 3.75 mV | slow |
| ladder_vdd_absent / ladder_brownout | <= 100 / 800 mV | 0.0008 / 0.14 mV | fast |
| dg_ignore / dg_assert / dg_blank | >= 40 ns / <= 120 ns / 1.5-10 us | 50 ns / 106.4 ns / 2.08-5.67 us | fast / slow / both |
| dg_ignore_mc / dg_assert_mc: 30 samples | >= 40 / <= 120 ns | 50.0 / 116.3 ns | fast / slow |
| dg_startup, ls_glitch | 0 | 0 | all |
| tsw_leak: test switch off | <= 5 nA | 0.09 nA | fast |
| rect_crossing, sink_current | 10-20 us, 47.5-52.5 uA | 14.1-15.8 us, 49.2-50.7 uA | all |
| por_current | <= 1 uA | 0.98 uA | typ |

The drawn cells have configurations of their own, which CI also runs: `signoff/daub_cmp.toml` (DRC, LVS,
extraction, cmp_delay on the extracted cell, and the planted layout fault) and `signoff/daub_tsw.toml`.
Both gave SIGNOFF PASS in that run: DRC 0 and LVS match for each, cmp_delay 158-173 ns. The verdict of
`signoff/daub.toml` was SIGNOFF OPEN: every row that failed stands in `signoff/pending`, which holds the
parts of the third step and cross_power.

CI time on this machine (2 cores, with a crossings run sharing one of them): `signoff/daub.toml` 3764 s,
`signoff/daub_cmp.toml` 175 s, `signoff/daub_tsw.toml` 17 s; the whole of `.ci/run`, 3981 s, with 418
minutes of processor time. That is about 52 minutes on 8 cores at best, above the 45 minutes aimed at;
a third of it is the ten enable mismatch samples, which take 9 to 16 minutes each. A second clean-clone
run, of commit 40d791a (documents and the pending list only), gave the same verdicts and figures in
3783 s with 412 minutes of processor time.

The crossings of the ranges (six corners beyond CI's) were run by `make crossings` on the same commit and
are recorded in `crossings/results.md` (comparator and test switch extracted, every other block
schematic). Every row is met at every crossing but por_current, which holds
the POR's share of the power row at typical and which the sign-off also judged at the hot crossings
(1.09-1.24 uA). The worst figures are given below.

| row | limit | worst over the crossings | where |
|---|---|---|---|
| step_delay | <= 400 ns | 309.8 ns | ff_wcs, 1.8 V |
| cmp_delay / cmp_ready | <= 200 / 450 ns | 189.3 / 422.0 ns | ff_hot_low / ss_cold |
| ladder_error | <= 5 mV | 4.34 mV | ff_wcs |
| por_release / por_reassert | 0.80-1.05 V / >= 0.75 V | 0.871-0.983 V / 0.804 V | ff_wcs, ss_bcs / tt_hot |
| cmp_rg_stack / cmp_rg_power | >= 60 pA / <= 500 nW | 83.9 pA / 406.5 nW | ss_cold / ff_hot_low |
| tsw_leak, dg_ignore, dg_assert | <= 5 nA, >= 40 ns, <= 120 ns | 0.088 nA, 60 ns, 89.9 ns | ff_wcs, ff_hot_low, ss_cold |

The layouts, drawn from the kit's KLayout PCells by `layout/*.py` (generated by `make plots`):

| daub_cmp (11285 um2) | daub_tsw (62.9 um2) |
|---|---|
| ![daub_cmp](doc/plots/daub_cmp.png) | ![daub_tsw](doc/plots/daub_tsw.png) |

## Verilog-A model

`model/daub.va` models the whole `daub` top level, with its ports in the same order, so a deck can swap
the subcircuit for one that wraps the model. OpenVAF compiles it (`make model`, to
`build/model/daub.osdi`) and ngspice loads it with `pre_osdi`. It is continuous in time: each state is
an internal node driven through `ddt`, and every switch is a tanh step. Its parts are listed in the
table below.

| part | behaviour | parameters |
|---|---|---|
| trip point | vtrip = lad_offset + lad_gain (150 + 20k) mV x vref / 0.6 V + cmp_offset | `lad_offset`, `lad_gain`, `cmp_offset` |
| comparator | an integrator leaves its bound at od / k (tanh-limited at 0.5 V) and decides at 0; an output lag read at half adds t0, so delay = t0 + bound x k / \|od\| | `t0_fall`, `k_fall`, `t0_rise`, `k_rise` |
| recovery | the rise's t0 moves with the rail about vrail_fit, the rail it was fitted on | `t0_rise_rail`, `vrail_fit` |
| windup | the ok-side bound grows to 1 + windup while V_fb sits far above the trip, and follows it back down within 100 ns | `windup`, `tau_windup` |
| enable and ready | en is gated by por_n and by rail-good (1.70 V rising, 1.53 V falling); rdy comes t_ready after enable; the start-up blank ends at rdy or after t_blank | `t_ready`, `t_blank`, `vrail_good`, `vrail_bad` |
| deglitcher | input delay, asymmetric RC, Schmitt as a set-reset state between its two thresholds | `dg_delay`, `tau_charge`, `tau_clear`, `th_high`, `th_low` |
| flag | driven to vdd and vss through the output stage's resistances | `r_up`, `r_down` |
| V_fb current | from the rail into V_fb, moving from its ok to its fail level over about 20 mV of overdrive; a small current while disabled | `ifb_ok`, `ifb_fail`, `ifb_width`, `ifb_off` |
| loads | the ladder's resistance on vref while enabled | `r_ladder` |
| test switch | between atest and V_fb, r_switch while test and por_n are high, g_switch_off otherwise | `r_switch`, `g_switch_off` |
| power-on reset | por_n released above v_release and asserted again below v_reassert | `v_release`, `v_reassert` |

The model's bench, `benches/model.tcl` (bench `model` in `signoff/daub.toml`), fits every parameter
afresh at the corner signoff gives it, from block decks in `benches/model/` that include the corner's
header and cells (comparator and test switch extracted):

1. The ladder's sixteen unloaded taps give lad_offset, lad_gain and r_ladder.
2. The comparator chain (`benches/parts/chain.spice`) at codes 0, 5 and 15, on the trip bench's
   2 mV/us ramp, gives cmp_offset: the mean of trip less tap, plus the model's own lag on that ramp.
3. The chain at code 5 steps 50, 20 and 10 mV either side of its trip, falls from the rail and rises
   back to it, and rises to the rail once more at a second rail level (2.2 V, or 2.5 V at slow). This
   gives both edges' t0 and k, the windup and the recovery's slope against the rail, and the same run
   gives the ready time and the V_fb currents.
4. The deglitcher's run gives X's charging and clearing, the Schmitt thresholds (with X forced slowly),
   the output stage under 2 uA and the blank with rdy absent. The test switch is measured at 0.25 V and
   off, and the POR on a 10 us ramp.

It then runs the whole monitor at code 5, transistors and model on one deck (`benches/model/top.sp`): a
step 50 mV past the trip from the rail and from near, and the 2 mV/us ramp. The figures below are from
`signoff sim` at each corner; rows model_trip250, model_step and model_trip_abs judge them.

| figure | typ | slow | fast |
|---|---|---|---|
| dtrip250_mv: model against transistors | 0.60 | 0.60 | 0.59 |
| trip250_mv: the model's own trip | 247.7 | 248.0 | 247.0 |
| trip, transistors (mV) | 248.3 | 248.6 | 247.6 |
| step delay, model / transistors (ns) | 254.9 / 256.3 | 285.4 / 274.1 | 252.6 / 254.9 |
| lad_offset (mV), lad_gain | 0.01, 1.0000 | 0.00, 0.9994 | 0.14, 1.0000 |
| cmp_offset (mV) | 1.24 | 1.51 | 0.60 |
| t0_fall (ns), k_fall (ns V), windup | 119.7, 2.33, 0.30 | 125.3, 1.97, 0.32 | 128.5, 2.75, 0.26 |
| t0_rise (ns), k_rise (ns V) | 454.6, 0.94 | 423.4, 0.60 | 433.6, 1.40 |
| t0_rise_rail (ns/V) | 52.3 | 25.4 | 61.2 |
| t_ready, t_blank (ns) | 436, 3570 | 477, 5679 | 388, 2084 |
| dg_delay, tau_charge, tau_clear (ns) | 12.2, 46.3, 2.0 | 22.0, 55.5, 4.1 | 7.2, 38.3, 1.3 |
| th_high, th_low (of vdd) | 0.737, 0.433 | 0.785, 0.389 | 0.711, 0.457 |
| r_up, r_down (kOhm) | 7.1, 4.6 | 8.0, 6.5 | 6.7, 4.0 |
| V_fb current at +50 / -50 mV (nA) | 21.1 / 159.9 | 17.2 / 154.8 | 26.0 / 161.3 |
| r_ladder, r_switch (kOhm) | 133.7, 0.38 | 146.2, 0.74 | 121.5, 0.42 |
| v_release, v_reassert (V) | 0.947, 0.843 | 0.974, 0.854 | 0.904, 0.822 |

A bench run takes 2.5 to 4 minutes of processor time a corner (less on an idle machine), most of it
in the chain's delay deck and the whole monitor on transistors. The rise edge is a recovery from the fail state that depends
little on the overdrive (515, 693 and 515 ns at 50, 20 and 10 mV at typical, 455 ns to the rail), so its
t0 is taken from the rise to the rail and the form fits the small steps within 30 %. The fall edge
fits within 1 %. The recovery is shorter on a lower rail (397 ns at 2.2 V against 455 ns at 3.3 V at
typical), which matters at the end of a stimulation pulse, where the rail has drooped.

The model leaves out:

- mismatch and noise;
- the supply currents other than those on V_fb and vref (rail, vdd and the POR's own);
- the rail-good detector's lag, and the down-shifters' behaviour with the rail absent;
- the comparator's start-up (Vg settling) beyond the ready time, and the V_fb current's dependence on
  the level far from the trip (0.5 nA with V_fb at the rail, against ok's 21 nA at 50 mV);
- the fall from the rail's dependence on the rail (224 ns at 2.2 V against 177 ns at 3.3 V at
  typical, where the model keeps 177 ns);
- the POR's lockout and its delay, and the delays of the enable and code paths.

## Commands

- `make sim`: the whole channel at typical (rectified 13.56 MHz rail, two sinks, 50 and 30 kOhm) through
  signoff, printing errors, expected and late_ns.
- `bash .ci/run` (also `make test`): what CI runs: installs what it uses, draws the layouts, runs
  `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and runs the project's own
  tests.
- `make BENCH CORNER=typ|slow|fast [AT=vrail=1.8]`: one bench at one corner while working; benches are
  `channel trip trip250 step enable enable_short idle power cross por search supplies` and the block
  benches `blk_*`.
- `make layout`: the drawn cells' GDS in `build/gds/` from `layout/*.py` (KLayout, the kit's PCells);
  `make plots`: their PNGs in `doc/plots/`.
- `make crossings`: each block's shortest bench at six corners beyond CI's, by `signoff sim` with
  `crossings/daub_crossings.toml`; results are recorded in `crossings/results.md`.
- `make model`: the Verilog-A model compiled by OpenVAF to `build/model/daub.osdi`. `make model-sweeps`
  (outside CI) fits the model at the three corners through signoff, then runs it on a 1 ms train of
  20 us pulses on the whole channel and over the 16 codes' trips, and writes `build/model/sweeps.txt`.

Required tools: **signoff** (the project's sign-off; its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure is on the pending list, `SIGNOFF FAIL`
that a row not on it failed), ngspice 45, KLayout with the kit's PCells, Magic and Netgen (for
signoff's extraction and LVS), OpenVAF and tclsh (for the model), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest (installed by `.ci/run`).

## Files

| path | what |
|---|---|
| `cells/` | the seven leaf blocks, one subcircuit a file, with the reason for each size beside it |
| `top/daub.spice` | the top level: blocks, glue standard cells, estimated wire loads |
| `layout/` | the comparator's and test switch's layout scripts, their helpers, the PNG script |
| `benches/*.sp` | the benches of the specification's rows and the project's own |
| `benches/blocks/` | each block's own bench |
| `benches/parts/` | bench parts, not IP: sink, rectifier, bias master, reference, the fixture around DAUB |
| `benches/measure/` | the channel bench's scoring, with its tests in `tests/` |
| `model/` | the Verilog-A model and its fitting procedures (`fit.tcl`) |
| `benches/model.tcl`, `benches/model/` | the model's bench and its block decks; `model_sweeps.tcl`, the sweeps |
| `signoff/` | the locked limits (copy), the configurations, the pending list |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `crossings/` | the crossings configuration and its recorded results |
| `doc/` | design review, design failures, layout plots |

## Status

This is the second of three steps: the whole circuit over corners and mismatch, with the comparator and
the test switch drawn from the kit's PCells, extracted and simulated in every bench. Every locked row of
the transistors is met on the extracted core. Three faults are planted: a deglitcher resistor of twice
its length (fails dg_assert), a comparator layout without the vias of its substrate ties (fails LVS),
and one ladder unit at ten times its length, which lifts the code 5 tap to about 296 mV (fails the
model's own trip, model_trip_abs). What is not built yet, or not met, stands in `signoff/pending` and
is printed by CI: the SystemVerilog sequencer with its bench, reset test and flow, the logic fault, the
power of a slow decision (cross_power, out of reach at fast with the present steady power),
Vg's settling budget after enable, and the crossing bench of rail-good that signoff refuses. The verdict
is therefore not `SIGNOFF PASS`: nothing here is signed off.

Interfaces that differ from the plan: daub_dg has the ports `vdd vss ok rdy en flag` (it counts a low rdy
after the enable's start-up blank as a failure, so a lost rail flags); daub_cmp has a tenth port, `vref`,
on which its rail-good detector rests; the ladder is cut at its vref end, not at ground, so vth falls to
0 V when it is disabled or vdd is gone. Design failures met on the way are in `doc/failures.md`; each
design-review finding with the run that covers it is in `doc/design_review.rst`.

Not run for this commit: the POR's mismatch samples at slow and fast, wire resistance in the extraction,
and noise (ngspice's devices are silent in transient).
