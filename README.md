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

RESULTS_TABLE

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
| `docs/` | design-review coverage, design failures |

## Status

This is the first of three steps: the whole circuit as first-cut transistors, working at every corner,
with a bench for every transistor row. What is not built yet stands in `signoff/pending` and is printed by
CI: the Verilog-A model, the SystemVerilog sequencer with its bench, reset test and flow, the drawn and
extracted comparator and test switch, the four planted faults, and the crossing runs outside CI. Until
they are, the verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`: nothing here is signed off.

Interfaces that differ from the plan: daub_dg has the ports `vdd vss ok rdy en flag` (it counts a low rdy
after the enable's start-up blank as a failure, so a lost rail flags); daub_cmp has a tenth port, `vref`,
on which its rail-good detector rests; the ladder is cut at its vref end, not at ground, so vth falls to
0 V when it is disabled or vdd is gone. Design failures met on the way are in `docs/failures.md`; each
design-review finding with the run that covers it is in `docs/review.md`.

Not run yet: mismatch beyond the trip point's 30 samples, the crossings of the specification's ranges,
any extracted netlist, and noise (ngspice's devices are silent in transient).
