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

Figures from the CI run of commit 9ea2b16 on 2026-12-20 (`bash .ci/run` on a clean clone: `signoff run
signoff/daub.toml`, signoff 1.6c, ngspice 45, the kit's tt/ss/ff corners), all **schematic**: transistor
netlists with estimated wire loads, nothing extracted yet, no model. The worst value over the corners (and
rails or ramps where the row has them) is given, with where it was found.

| row (specification) | limit | worst value | where | source |
|---|---|---|---|---|
| function_typ: whole channel, wrong or late flags | 0 | 0 (1 expected event) | typ | schematic |
| channel: the same at every corner | 0 | 0 (1 expected event at each) | typ, slow, fast | schematic |
| trip_error: worst of 16 codes | <= 25 mV | 3.42 mV | slow, vrail 3.3 V | schematic |
| monotonic: smallest step | >= 0 mV | 19.76 mV | typ, vrail 3.3 V | schematic |
| dnl | <= 0.3 LSB | 0.018 LSB | slow, vrail 3.3 V | schematic |
| trip_sigma: 250 mV trip, 30 mismatch samples | <= 6 mV | 1.84 mV | typ | schematic |
| trip_3sigma (stretch) | +/-15 mV | within -3.5 to 6.9 mV | typ | schematic |
| step_delay: 50 mV past threshold | <= 400 ns | 353 ns | fast, vrail 3.3 V | schematic |
| enable_valid: flag valid after enable | <= 1000 ns | 877 ns | fast, vrail 1.8 V | schematic |
| idle_rail / idle_vdd / idle_vref: disabled | <= 100 nA each | 1.9 / 48.2 / 0.8 nA | fast, 70 C | schematic |
| power_enabled: ladder and POR included | <= 9 uW | 5.24 uW | typ, vrail 3.3 V | schematic |
| ifb: current from V_fb, any state | <= 200 nA | 97.1 nA | fast | schematic |
| por_release: 10 us and 1 ms ramps | 0.80-1.05 V | 0.896-0.995 V | slow, 10 us | schematic |
| por_reassert | >= 0.75 V | 0.787 V | fast, 10 us | schematic |
| model_trip250, seq_*, logic_*, flow_*, slack_* | | not built yet | | pending |

The project's own rows (binding, `signoff/daub.toml`), same run:

| row | limit | worst value | where |
|---|---|---|---|
| search_260 / search_420: transistor binary search at 1 MHz through the test switch | 5 / 13 at typ, +/-1 code elsewhere | 5 / 13 at every corner | all |
| supplies_errors: rail first, vdd loss, brown-out, rail droop and collapse | 0 | 0 | all |
| rail_collapse_flag: rail vanishing while enabled | 0 | 0 | all |
| supplies_vth: vth above vdd with vdd low or absent | <= 100 mV | 0.0016 mV | fast |
| trip_ramp_lag: full against half ramp rate at code 5 | <= 1 mV | 0.42 mV | fast, vrail 3.3 V |
| cmp_delay / cmp_ready: comparator alone | <= 200 / 450 ns | 127 / 360 ns | fast / slow |
| ladder_error: taps with the comparator's load | <= 5 mV | 1.27 mV | slow |
| ladder_vdd_absent / ladder_brownout: vth | <= 100 / 800 mV | 0.002 / 0.15 mV | fast |
| dg_ignore / dg_assert / dg_blank: deglitcher | >= 40 ns / <= 120 ns / 1.5-10 us | 50 ns / 106 ns / 2.08-5.67 us | fast / slow / fast-slow |
| dg_startup, ls_glitch | 0 | 0 | all |
| tsw_leak: test switch off | <= 5 nA | 0.09 nA | fast |
| rect_crossing, sink_current: the bench's scenario | 10-20 us, 47.5-52.5 uA | 13.4-16.3 us, 50.2-50.3 uA | all |

CI time on this machine (8 cores): the one configuration, `signoff/daub.toml`, took 1712 s; the
whole of `.ci/run`, 1723 s. Its verdict: SIGNOFF OPEN (every failure is a row of a part not built yet).

## Commands

- `make sim`: the whole channel at typical (rectified 13.56 MHz rail, two sinks, 50 and 30 kOhm) through
  signoff, printing errors, expected and late_ns.
- `bash .ci/run` (also `make test`): what CI runs: installs what it uses, runs `signoff run` on each
  configuration in `signoff/`, prints `signoff/pending`, and runs the project's own tests.
- `make BENCH CORNER=typ|slow|fast [AT=vrail=1.8]`: one bench at one corner while working; benches are
  `channel trip trip250 step enable idle power por search supplies` and the block benches `blk_*`.

Required tools: **signoff** (the project's sign-off; its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure is on the pending list), ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest (installed by `.ci/run`).

## Files

| path | what |
|---|---|
| `cells/` | the seven leaf blocks, one subcircuit a file, with the reason for each size beside it |
| `top/daub.spice` | the top level: blocks, glue standard cells, estimated wire loads |
| `benches/*.sp` | the benches of the specification's rows and the project's own (search, supplies) |
| `benches/blocks/` | each block's own bench |
| `benches/parts/` | bench parts, not IP: sink, rectifier, bias master, reference, the fixture around DAUB |
| `benches/measure/` | the channel bench's scoring, with its tests in `tests/` |
| `signoff/` | the locked limits (copy), the configuration, the pending list |
| `doc/` | design-review coverage, design failures |

## Status

This is the first of three steps: the whole circuit as first-cut transistors, working at every corner,
with a bench for every transistor row. What is not built yet stands in `signoff/pending` and is printed by
CI: the Verilog-A model, the SystemVerilog sequencer with its bench, reset test and flow, the drawn and
extracted comparator and test switch, the four planted faults, and the crossing runs outside CI. Until
they are, the verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`: nothing here is signed off.

Interfaces that differ from the plan: daub_dg has the ports `vdd vss ok rdy en flag` (it counts a low rdy
after the enable's start-up blank as a failure, so a lost rail flags); daub_cmp has a tenth port, `vref`,
on which its rail-good detector rests; the ladder is cut at its vref end, not at ground, so vth falls to
0 V when it is disabled or vdd is gone. Design failures met on the way are in `doc/failures.md`; each
design-review finding with the run that covers it is in `doc/design_review.rst`.

Not run yet: mismatch beyond the trip point's 30 samples, the crossings of the specification's ranges,
any extracted netlist, and noise (ngspice's devices are silent in transient).
