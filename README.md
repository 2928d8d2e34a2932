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

Figures from the CI run of commit a085ab0 on 2026-12-24 (`bash .ci/run` on a clean clone with an empty
HOME: `signoff run` on each configuration, signoff 1.6c, ngspice 45, the kit's tt/ss/ff corners). The
comparator (daub_cmp) and the test switch (daub_tsw) were simulated from their **extracted** layouts
(device sizes and wiring capacitance, no wire resistance) and every other block from its
**schematic**; signoff labels such mixed figures "on the schematic". Model rows come from the
**model** fitted at each corner, and the logic rows from Icarus and the stock OpenROAD flow. The worst
value over the corners (and rails or ramps where the row has them) is given. The column "schematic"
gives the same row from the CI run of commit 9ea2b16, all schematic, before the second review's repairs
and the layout.

| row (specification) | limit | value | where | source | schematic |
|---|---|---|---|---|---|
| function_typ, channel: whole channel, wrong or late flags | 0 | 0 (1, 2, 1 expected) | every corner | extracted | 0 |
| trip_error: worst of 16 codes | <= 25 mV | 3.71 mV | slow, vrail 1.8 V | extracted | 3.42 mV |
| monotonic / dnl | >= 0 mV / <= 0.3 LSB | 19.25 mV / 0.037 LSB | slow, vrail 1.8 V | extracted | 19.76 mV / 0.018 LSB |
| trip_sigma: 250 mV trip, 30 samples | <= 6 mV | 2.81 mV (3-sigma -8.9 mV) | typ | extracted | 1.84 mV |
| step_delay: 50 mV past threshold, first falls after enable too | <= 400 ns | 299.0 ns | slow, vrail 1.8 V | extracted | 353 ns |
| enable_valid: flag valid after enable | <= 1000 ns | 626.3 ns | slow, vrail 1.8 V | extracted | 877 ns |
| idle_rail / idle_vdd / idle_vref | <= 100 nA each | 2.27 / 58.5 / 0.79 nA | fast, 70 C | extracted | 1.9 / 48.2 / 0.8 nA |
| power_enabled | <= 9 uW | 6.04 uW | typ | extracted | 5.24 uW |
| ifb: current from V_fb, any state | <= 200 nA | 164.8 nA | fast | extracted | 97.1 nA |
| por_release / por_reassert: 10 us and 1 ms ramps | 0.80-1.05 V / >= 0.75 V | 0.884-0.974 V / 0.823 V | fast, slow | schematic | 0.896-0.995 / 0.787 V |
| por_release_mc / por_reassert_mc: 30 samples a ramp | 0.80-1.05 V / >= 0.75 V | 0.901-0.958 V / 0.827 V | typ | schematic | |
| model_trip250: model against transistors | <= 5 mV | 1.39 mV | slow | model | |
| seq_260 / seq_420: sequencer around the model | 5 / 13 at typ, +-1 elsewhere | 5 / 13 at every corner | all | model | |
| logic_bench / logic_reset | 0 / 0 | 0 / 0 | Icarus | RTL | |
| flow_violations / slack_slow / slack_fast (5 % derate) | 0 / >= 0 / >= 0 ns | 0 / 0.376 / 0.097 ns | stock flow | routed | |
| area_cmp / area_tsw (stretch) | none | 19162 / 62.9 um2 | layout | drawn | |

The project's own rows, from the same run, are met but one: cross_power, the power over any 1 us window
while V_fb sits 1-2 mV past the trip, is **9.36 uW at fast** against 9 uW (7.71 uW at typ, under its 8
uW target), with its attempts recorded in `signoff/pending`. step_delay_mc is 300.6 ns against 400 ns
(fast, 1.8 V, 10 samples). Rows of the project's own with little margin: dg_assert_mc 116.3 ns against
120 ns (slow, 30 samples), enable_valid_mc 917.4 ns against 1000 ns (fast, 1.8 V, one of 10 samples;
the other nine 438-633 ns), and decision_fail 754 ns against 800 ns (slow): a decision 5 mV past the
thresholds, from the adjacent code held for 3 us more than 100 us after enable, reaches flag within 754
ns to fail and 677 ns to OK at typ, slow and fast (decision_fail, decision_ok). From a code two or more
away, within a few microseconds of enable, or after a longer hold in the opposite state, a 5 mV decision
can take longer than the 1 us clock; no bench times these sequences. The search takes four clocks
(search_clocks 4); on transistors it returns 5 and 13 at 260 and 420 mV at typ, slow and fast
(search_260, search_420). The datasheet, `doc/datasheet.md`, gives the timing, production test, layout,
model, noise and known limitations; its figures come from earlier runs where it names them. Design
failures are in `doc/failures.md`, and each design-review finding with the run that covers it in
`doc/design_review.rst`.

Verdicts of that run: `signoff/daub.toml` SIGNOFF OPEN (67 of 68 spec items met; the one failure,
cross_power, is on the pending list; the three planted faults of that configuration caught),
`signoff/daub_cmp.toml` SIGNOFF PASS and `signoff/daub_tsw.toml` SIGNOFF PASS (DRC 0, LVS match, PEX for
each drawn cell; the planted layout fault caught), and the project's 79 pytest and 28 Tcl tests passed.
The lock was compared and passed. CI time on this machine (8 cores, nothing else running):
`signoff/daub.toml` 3623 s, `signoff/daub_cmp.toml` 138 s, `signoff/daub_tsw.toml` 13 s, the whole of
`.ci/run` 3804 s, with 25,280 s of processor time; the CI runs of 1ec0cd5 and 7eb0cbd (the same
benches, one substrate tie fewer in the comparator's layout) took 3193 and 3458 s for
`signoff/daub.toml`, 3335 and 3602 s in all, and 22,200 and 23,980 s of processor time. All are above
what is aimed at (30 minutes, about 10,000 s), and the row ci_time stays pending.

The crossings of the ranges (seven corners beyond CI's) were run by `make crossings` on commit ff8eb84,
whose comparator layout had one substrate tie fewer, and are recorded in `crossings/results.md`: every
row met but por_current, a typical-corner row, at the hot crossings; step delay 248-324 ns.

| daub_cmp (19162 um2) | daub_tsw (62.9 um2) |
|---|---|
| ![daub_cmp](doc/plots/daub_cmp.png) | ![daub_tsw](doc/plots/daub_tsw.png) |

## Commands

- `make sim`: the whole channel at typical (rectified 13.56 MHz rail, two sinks, 50 and 30 kOhm) through
  signoff, printing errors, expected and late_ns.
- `make test` (or `bash .ci/run`): what CI runs. It installs what it uses, draws the layouts, compiles
  the model, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and runs
  the project's own tests (`python3 -m pytest -q tests` and `tclsh tests/all.tcl`).

While working:

- `make BENCH CORNER=typ|slow|fast [AT=vrail=1.8]`: one bench at one corner; benches are `channel trip
  trip250 step enable enable_short idle power cross por search supplies` and the block benches `blk_*`.
- `make layout`, `make model`, `make rtl`, `make flow`: the drawn cells' GDS, the compiled model, the
  sequencer's Icarus benches, the sequencer through the stock OpenROAD flow.
- `make plots [RUNS=build/signoff/daub]`: the layout PNGs and the datasheet's plots from a signoff run.
- Outside CI: `make crossings` (each block's shortest bench at seven corners beyond CI's, recorded in
  `crossings/results.md`) and `make model-sweeps` (the model on a 1 ms pulse train and over all 16
  codes at each corner, written to `build/model/sweeps.txt` and recorded in the datasheet).

## Required tools

**signoff** is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off: `SIGNOFF OPEN` means that every failure stands on the pending list, `SIGNOFF FAIL` that a row not
on it failed. The rest: ngspice 45 (with d_cosim and Icarus's ivlng), OpenVAF, Icarus Verilog, KLayout
with the kit's PCells, Magic and Netgen (for signoff's extraction and LVS), OpenROAD-flow-scripts with
Yosys (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`, tclsh, gnuplot and Python 3 with numpy and
pytest. `.ci/run` installs make, patch, tcl and gnuplot-nox from Debian's packages and the Python
packages of `requirements.txt` with pip, and stops with a message when any other tool is missing.

## Files

| path | what |
|---|---|
| `cells/` | the seven leaf blocks, one subcircuit a file, with the reason for each size beside it |
| `top/daub.spice` | the top level: blocks, glue standard cells, estimated wire loads |
| `layout/` | the comparator's and test switch's layout scripts, their helpers, the PNG script |
| `benches/*.sp` | the benches of the specification's rows and the project's own |
| `benches/blocks/`, `benches/parts/` | each block's own bench; bench parts, not IP (sink, rectifier, bias, reference, fixture) |
| `benches/measure/` | the channel bench's scoring (Python: it reads ngspice's tables with numpy and is tested by pytest with the project's other measurement tests) |
| `model/`, `benches/model.tcl`, `benches/model/` | the Verilog-A model, its fitting procedures, its bench and block decks, the sweeps |
| `rtl/`, `tb/`, `benches/rtl.tcl`, `benches/seq.tcl` | the sequencer, its Icarus benches and d_cosim wrapper, their command benches |
| `flow/` | the sequencer through the stock OpenROAD flow (Tcl) |
| `signoff/` | the locked limits (copy), the configurations, the pending list |
| `tests/` | the project's tests; `tests/faults/` the planted faults, each a patch that signoff applies to a copy |
| `crossings/` | the crossings configuration and its recorded results |
| `doc/` | datasheet, design review, design failures, plots and the script that makes them |

## Status

Every part of the specification is built: the circuit over corners and mismatch with the comparator and the
test switch drawn and extracted, the Verilog-A model fitted at each corner, the sequencer with its
benches and flow, and four planted faults (a deglitcher resistor of twice its length, a comparator
layout without the vias of its substrate ties, a ladder unit at ten times its length, and a sequencer
decision kept on the wrong flag level). What is not met stands in `signoff/pending`, printed by CI:
cross_power at fast, Vg's settling budget after enable, the rail-good crossing bench that signoff
refuses in a list of corners, and the CI time. The verdict is therefore not `SIGNOFF PASS`: nothing here
is signed off. Known limitations are in section 10 of the datasheet.

Interfaces worth knowing: daub_dg has the ports `vdd vss ok rdy en flag` (it counts a low rdy
after the enable's start-up blank as a failure, so a lost rail flags); daub_cmp has a tenth port, `vref`,
on which its rail-good detector rests; the ladder is cut at its vref end, not at ground, so vth falls to
0 V when it is disabled or vdd is gone.

Not run for this commit: the POR's mismatch samples at slow and fast, wire resistance in the extraction,
and noise in transient (the datasheet gives a small-signal estimate).
