# DAUB datasheet: per-channel compliance monitor with power-on reset, IHP SG13G2

## 1 Description

DAUB watches the current sink of one stimulator channel. A common-gate comparator senses the sink's
drain, V_fb, at its sources against a tap of a 16-tap rppd ladder, and `flag` rises within 400 ns when
the sink's headroom falls below the programmed level of 150 + 20k mV (code k = 0 to 15). The comparator
runs from the channel rail (1.8 to 3.3 V); the ladder, the deglitcher and the logic run from the 1.2 V
domain, which a hysteretic power-on reset on its own pin holds in reset while it comes up. A
transmission-gate test switch lets a tester force V_fb with the sink off, and a SystemVerilog sequencer
finds the trip code by binary search. Every trip point is untrimmed.

Each figure in this datasheet is tagged with its source: **extracted** (the comparator and the test
switch from their drawn, extracted layouts with wiring capacitance, every other block from its
schematic), **schematic**, or **model** (the Verilog-A model fitted at that corner), and names the run
that made it. "CI run of X" is `.ci/run` on a clean clone of commit X (signoff 1.6c, ngspice 45, the
kit's tt, ss and ff corners).

## 2 Block diagram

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

A loss of the rail while enabled also raises `flag`. The down-shifters force ok and rdy low when vrail
is absent, the comparator's rail-good detector forces ok_r low below its working range, and the
deglitcher counts a low rdy as a failure once the enable's start-up blank is over. The comparator's
bias gates are switched by enable, and its bias comes from outside (vbn); the ladder is fed from an
outside reference (vref). DAUB holds no feedback amplifier and no self-biased loop. Its latches (the
deglitcher's Schmitt trigger, the POR and the comparator's second stage) are forced into their wrong
state at start-up by the supplies bench, which shows each of them recover.

## 3 Pins

The pins of the top level `daub` (`top/daub.spice`) are listed below.

| pin | direction | domain | function |
|---|---|---|---|
| vrail | supply | 1.8-3.3 V | channel rail; powers the comparator, the up-shifters and the test switch |
| vdd | supply | 1.08-1.32 V | logic supply: ladder switches, deglitcher, glue |
| vdd_por | supply | 1.08-1.32 V | the POR's own supply pin |
| vss | ground | | |
| vref | input | 0.6 V | ladder reference (bench source: `benches/parts/vref.spice`) |
| vbn | input | bias | comparator bias gate (bench master: `benches/parts/vbn.spice`) |
| vfb | input | 0 to vrail | the sink's drain; sensed, and forced through the test switch |
| atest | analog | 0 to vrail | tester's node, joined to vfb while test is high |
| en | input | vdd | enable; gated by por_n |
| test | input | vdd | test switch on; gated by por_n |
| code0..code3 | input | vdd | threshold code k, vth = 150 + 20k mV |
| flag | output | vdd | 1 when the headroom is lost (V_fb below vth) or the rail is lost while enabled |
| por_n | output | vdd_por | power-on reset, active low |

## 4 Operating conditions

The specification's ranges and the corners at which every row is judged are given in the table
below. The crossings of these ranges (slow and cold, fast and hot at low supply, passives against
transistors, typical at 0 and 70 C) were run once outside CI (`make crossings`, section 11).

| corner | process | vdd | temperature | vrail | resistors, capacitors, HBT |
|---|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | 3.3 V | typical |
| slow | ss | 1.08 V | 0 C | 1.8 V | wcs |
| fast | ff | 1.32 V | 70 C | 3.3 V | bcs |

## 5 Electrical characteristics

The rows of the specification are given below with the worst value over the corners (and over the
rails or ramps where a row sweeps them), from the CI run of a085ab0 (comparator and test switch
extracted, every other block from its schematic).

| row | limit | worst | where | least - greatest |
|---|---|---|---|---|
| trip_error: trip point against 150 + 20k mV, worst of 16 codes | <= 25 mV | 3.71 mV | slow, vrail 1.8 V | 1.72 - 3.71 mV |
| monotonic: smallest step between adjacent codes | >= 0 | 19.25 mV | slow, vrail 1.8 V | 19.25 - 19.94 mV |
| dnl | <= 0.3 LSB | 0.037 LSB | slow, vrail 1.8 V | |
| trip_sigma: 250 mV trip, 30 mismatch samples | <= 6 mV | 2.81 mV | typ | |
| trip_3sigma (stretch) | within 15 mV | -8.89 mV | typ | -8.89 - 7.95 mV |
| idle_rail / idle_vdd / idle_vref: enable low, POR excluded | <= 100 nA each | 2.27 / 58.5 / 0.79 nA | fast, 70 C | |
| power_enabled: ladder and POR included, worst V_fb state | <= 9 uW | 6.04 uW | typ, vrail 3.3 V | |
| ifb: current from V_fb, any state | <= 200 nA | 164.8 nA | fast | 160.1 - 164.8 nA |
| por_release: 10 us and 1 ms ramps | 0.80 - 1.05 V | | | 0.884 - 0.974 V |
| por_reassert | >= 0.75 V | 0.823 V | fast, 10 us | 0.823 - 0.897 V |
| por_release_mc: 30 samples a ramp | 0.80 - 1.05 V | | typ | 0.901 - 0.958 V |
| por_reassert_mc: 30 samples a ramp | >= 0.75 V | 0.827 V | typ | 0.827 - 0.887 V |
| por_release_mc_corners / por_reassert_mc_corners: 30 samples, 10 us ramps (own rows) | 0.80 - 1.05 V / >= 0.75 V | 0.804 V | slow, fast | 0.885 - 0.984 V / 0.804 - 0.867 V |
| function_typ, channel: wrong or late flags on the whole channel | 0 | 0 | every corner | |

Rows of the project's own on the same blocks follow, from the same run.

| row | limit | worst | where |
|---|---|---|---|
| ladder_error: taps with daub_cmp on them | <= 5 mV | 3.81 mV | slow |
| ladder_vdd_absent / ladder_brownout: vth above vdd + 0.1 V | <= 100 / 800 mV | 0.0042 / 0.16 mV | fast |
| tsw_leak: test switch off, at vrail | <= 5 nA | 0.088 nA | fast |
| cmp_rg_stack / cmp_rg_power: rail-good stack | >= 60 pA / <= 500 nW | 83.9 pA / 406.5 nW | slow / fast |
| cmp_rg_mc, cmp_rg_mc_corners: rail-good, 20 samples a corner | 0 errors | 0 | typ, slow, fast |
| por_current: POR supply once released | <= 1 uA | 0.98 uA | typ |
| supplies_errors, rail_collapse_flag: supplies in any order | 0 | 0 | every corner |
| cross_power: any 1 us window at a slow decision | <= 9 uW | **9.36 uW** (7.71 at typ), open | fast |
| rail_shift: trip shift of any code, 1.8 to 3.3 V rail | <= 3 mV | 1.76 mV | slow |
| tap_current: comparator into the tap, code 7, 3.3 V | <= 40 nA | 32.9 nA | slow |

The trip error against code at the three corners and both rails, and the mismatch samples of the
250 mV trip and of the POR thresholds, are plotted below (`make plots` on the CI run of a085ab0,
extracted comparator).

![trip error against code](plots/trip_code.png)

![mismatch samples](plots/mismatch.png)

Input-referred noise of the comparator at the code 5 trip, from `.noise` with KLU off, integrated from 1
Hz to the first stage's -3 dB point (bench `noise`, stretch row cmp_noise, CI run of a085ab0,
extracted): 42.6 uV rms at typ, 49.2 uV at slow and 53.1 uV at fast, over bandwidths of 58.5, 103.3 and
86.8 kHz. The density at 10 kHz is 155.9, 145.8 and 174.6 nV/sqrt(Hz). The slow figure is not steady
from layout to layout: the CI run of 1ec0cd5, one substrate tie fewer, gave 21.9 uV over 1.1 kHz there;
the cause was not looked into. The kit's rppd and rhigh resistors make thermal noise in `.noise` (a lone
resistor of each matched 4kTR in a scratch deck outside CI). ngspice's devices are silent in transient,
so what this means for a decision near the trip is an estimate: about 50 uV rms of threshold jitter is
1/400 of the 20 mV step and adds well under 0.1 % in quadrature to the 2.8 mV mismatch sigma, so only a
V_fb within a few tenths of a millivolt of the trip can be decided by noise.

## 6 Timing

The timing rows are given below, from the same run (extracted).

| row | limit | worst | where | least - greatest |
|---|---|---|---|---|
| step_delay: flag after a step 50 mV past vth, from vth + 50 mV, from vrail and first after enable | <= 400 ns | 299.0 ns | slow, vrail 1.8 V | 252.7 - 299.0 ns |
| enable_valid: flag valid after enable, after 1 ms disabled | <= 1 us | 626.3 ns | slow, vrail 1.8 V | 411.8 - 626.3 ns |
| step_delay_mc: 10 samples at fast, vrail 1.8 V (own row) | <= 400 ns | 300.6 ns | vrail 1.8 V | 254.3 - 300.6 ns |
| enable_valid_mc: 10 samples at fast, 20 us disabled (own row) | <= 1 us | 917.4 ns | vrail 1.8 V | 437.8 - 917.4 ns |
| cmp_delay: comparator alone, fall from vrail to vth - 50 mV (own row) | <= 200 ns | 167.7 ns | fast | 154.6 - 167.7 ns |
| cmp_ready: comparator alone, rdy_r after en_r (own row) | <= 450 ns | 359.7 ns | slow | 283.8 - 359.7 ns |
| dg_ignore / dg_assert: deglitcher (own rows) | >= 40 / <= 120 ns | 50 / 106.4 ns | fast / slow | |
| dg_ignore_mc / dg_assert_mc: 30 samples (own rows) | >= 40 / <= 120 ns | 49.97 / 116.3 ns | fast / slow | |
| dg_blank: start-up blank with rdy absent (own row) | 1.5 - 10 us | | | 2.08 - 5.67 us |
| trip_ramp_lag: trip bench's ramp static (own row) | <= 1 mV | 0.73 mV | slow, vrail 1.8 V | |

The step bench holds V_fb at the rail from power-up and across every enable, as between stimulation
pulses, and takes the worst of nine falls to vth - 50 mV with 10 ns edges: from vth + 50 mV and from the
rail 1.5 us after a fail decision at codes 0, 5 and 15, and the first fall from the rail 1 us after an
enable (codes 0 and 15) and 40 us after one (code 0). At typ, 3.3 V the code-0 fall 1 us after enable is
flagged in 259.7 ns and the one 40 us after in 259.6 ns; at slow, 1.8 V, in 295.6 and 299.0 ns (CI run
of a085ab0, extracted comparator). In each of the 16 runs of the two step rows in that run (six corners
and rails, and ten mismatch samples at fast, 1.8 V), the code-0 fall 1 us after enable was flagged
within 0.6 ns of the one 40 us after, or sooner. The mismatch samples are seeded, and the kit's models
draw each device's mismatch (agauss) as ngspice expands the netlist, so the draws fall on the devices in
the extracted netlist's order, which a change of layout reorders. In this run the ten enable samples
spread from 437.8 to 917.4 ns, nine of them under 633 ns.

The whole channel at the three corners (a 50 uA, 20 us pulse from a drooping, half-wave-rectified
13.56 MHz rail into 50 and 30 kOhm electrodes; bench `channel`) is plotted below, and the POR on its two
ramps at typ (bench `por`, schematic) after it, both by `make plots` on the CI run of a085ab0.

![whole channel](plots/channel.png)

![POR ramps](plots/por_ramps.png)

## 7 Production test

In production test the sink is off and the tester forces V_fb through the test switch from atest. The
sequencer `rtl/daub_seq.sv` (clocked at 1 MHz, asynchronous active-low reset, every output 0 in reset)
drives en, test and the code and finds the trip code by binary search, most significant bit first, one
decision a clock. A flag of 1 means V_fb is below the trial threshold, so the bit is cleared. The rising
edge that sets a trial code is followed by the edge that samples `flag` into one flop and, at the same
edge, sets the next trial code (the decided bits and the next bit on trial). There is no synchroniser.
The path from the code register through the ladder's selector, the comparator, the down-shifter and the
deglitcher to `flag` is a timed path. Its timing constraint in the flow is an input delay of 800 ns on
`flag` against the 1000 ns clock; a decision near a trip can reach `flag` later. A decision 5 mV past
the measured thresholds, from the adjacent code held for 3 us more than 100 us after enable, reaches
`flag` from the code pins within 754 ns to fail and 677 ns to OK at typ, slow and fast, ladder,
comparator chain and deglitcher together (decision bench, rows decision_fail and decision_ok, CI run of
a085ab0, extracted comparator). From a code two or more away, within a few microseconds of enable, or
after a longer hold in the opposite state, a 5 mV decision can take longer than the 1 us clock; no
bench of the project times these sequences. The sequencer's search takes four clocks (row
search_clocks); its decisions come 3 to 6 us after enable, some after a trial two or four codes away; the
transistor search at 260 and 420 mV returns codes 5 and 13 at typ, slow and fast (rows search_260 and
search_420, same run). With V_fb near a trip point the flop can take `flag` while it changes, and either
answer gives a code within one of the true code. The result is then shifted out, most significant bit
first. The ports are listed below.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | taken at a rising edge while idle |
| flag | in | 1 | DAUB's flag, sampled one clock after the edge that set the code |
| en, test | out | 1 | to DAUB |
| code | out | 4 | to DAUB's code3..code0 |
| busy, done | out | 1 | search and shift-out running; result ready |
| serial_out, serial_valid | out | 1 | result, most significant bit first, one bit a clock |
| result | out | 4 | the found code, held |

The timing, counted in rising edges from the edge S that takes `start`, is given below. The four
decisions take the four edges S+3 to S+6.

| edge | action |
|---|---|
| S | en, test and busy rise |
| S+2 | code 1000 (bit 3 on trial), 2 us after enable |
| S+3, S+4, S+5 | bits 3, 2 and 1 decided from `flag`; the next bit on trial |
| S+6 | bit 0 decided; en, test and code fall; result loaded; serial_valid rises with bit 3 |
| S+7 to S+9 | bits 2, 1 and 0 on serial_out |
| S+10 | busy and serial_valid fall, done rises |

The results of the sequencer around the model and of the same search on transistors are given below,
from the runs of `signoff sim signoff/daub.toml seq --corner C` and `signoff sim signoff/daub.toml search
--corner C` on the working tree at each corner C. The sequencer runs in Icarus through ngspice's d_cosim
around the model fitted at that corner (bench `seq`), with bridges of 2 ns delay in and 5 ns edges out,
each logic pin through 2 kOhm, and V_fb forced at 260 and 420 mV through 1 kOhm and the test switch.
The transistor search (bench `search`) sets each trial code at the same edges, with 5 ns ramps behind the
same 2 kOhm, and reads the flag 20 ns before the next edge.

| row | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| seq_260: code for V_fb = 260 mV | 5 at typ, 4-6 | 5 | 5 | 5 | model |
| seq_420: code for V_fb = 420 mV | 13 at typ, 12-14 | 13 | 13 | 13 | model |
| search_260 / search_420: the same search on transistors, one bit a clock | 5 / 13 at typ | 5 / 13 | 5 / 13 | 5 / 13 | extracted |

The sequencer's own benches (Icarus, no corner) and its flow give the figures below, from the runs of
`tclsh benches/rtl.tcl` and `tclsh flow/flow.tcl` on the working tree. The flow takes the sequencer
through the kit's stock OpenROAD flow with CORNERS = slow fast, a 1 MHz clock and a 5 % derate, then
times the final database with one corner loaded at a time. The flow's own `make lvs` fails as installed
and is left out. Violations count the detailed router's DRC, antenna nets and KLayout's design rules;
the global density and coverage rules (15 items), which a chip's fill meets, are counted apart and left
out. The worst setup path starts at `flag` (199.4 ns of slack at slow).

| row | limit | value |
|---|---|---|
| logic_bench: failed checks against a behavioural comparator, every code and both ends | 0 | 0 |
| logic_reset: unknown outputs after reset | 0 | 0 |
| search_clocks: rising edges from the first trial code to the last decision (own row) | 4 | 4 |
| flow_violations | 0 | 0 |
| slack_slow: worst of setup and hold, 5 % derate | >= 0 ns | 0.376 ns (hold) |
| slack_fast: worst of setup and hold, 5 % derate | >= 0 ns | 0.097 ns (hold) |

## 8 Layout

The comparator and the test switch are drawn from the kit's KLayout PCells by `layout/daub_cmp.py` and
`layout/daub_tsw.py`, with wires from a hand-written table of nets and tracks. The sensing pair is
common-centroid over two rows (M1 and M2 units interleaved, dummies at the row ends, the +12 % unit at
the centre), and the rail-good capacitor array is common-centroid with its trim unit at the centre. Both
cells have zero DRC errors and an LVS match in the analog configurations `signoff/daub_cmp.toml` and
`signoff/daub_tsw.toml` (CI run of a085ab0). The areas are 19162 um2 (daub_cmp) and 62.9 um2 (daub_tsw).
Every part of their N+ active outside n-well lies within 17.4 um (daub_cmp) and 3.0 um (daub_tsw) of a
substrate tie, against the 20 um of latch-up rule LU.b, measured on the GDS of a085ab0 by a
point-sampling script outside the project; the kit's KLayout deck, which signoff's DRC runs, checks LU.b
per active shape, not per part of it. Each timer node of the comparator (ready timer, q, q2, r1 and
their slaves' nodes) carries a drawn cmim of 4.2-6.4 um a side.
Extraction gives capacitance only (no wire resistance). The other blocks are not drawn.

| daub_cmp | daub_tsw |
|---|---|
| ![daub_cmp](plots/daub_cmp.png) | ![daub_tsw](plots/daub_tsw.png) |

## 9 Model

`model/daub.va` models the whole top level with the same ports, so a deck can swap one for the other.
OpenVAF compiles it and ngspice loads it with `pre_osdi`. It is continuous in time: each state is an
internal node driven through `ddt`, and every switch is a tanh step. Its parts are listed below.

| part | behaviour | parameters |
|---|---|---|
| trip point | vtrip = lad_offset + lad_gain (150 + 20k) mV x vref / 0.6 V + cmp_offset | `lad_offset`, `lad_gain`, `cmp_offset` |
| comparator | an integrator leaves its bound at od / k (tanh-limited at 0.5 V) and decides at 0; an output lag adds t0, so delay = t0 + bound x k / \|od\| | `t0_fall`, `k_fall`, `t0_rise`, `k_rise` |
| recovery | the rise's t0 moves with the rail about the rail it was fitted on | `t0_rise_rail`, `vrail_fit` |
| windup | the ok-side bound grows while V_fb sits far above the trip | `windup`, `tau_windup` |
| enable and ready | en gated by por_n and by rail-good; rdy t_ready after enable; the blank ends at rdy or after t_blank | `t_ready`, `t_blank`, `vrail_good`, `vrail_bad` |
| deglitcher | input delay, asymmetric RC, Schmitt as a set-reset state between two thresholds | `dg_delay`, `tau_charge`, `tau_clear`, `th_high`, `th_low` |
| flag | driven to vdd and vss through the output stage's resistances | `r_up`, `r_down` |
| V_fb current | ok and fail levels over about 20 mV of overdrive; small while disabled | `ifb_ok`, `ifb_fail`, `ifb_width`, `ifb_off` |
| test switch | r_switch between atest and V_fb while test and por_n are high | `r_switch`, `g_switch_off` |
| power-on reset | por_n released above v_release, asserted below v_reassert | `v_release`, `v_reassert` |

Its bench (`benches/model.tcl`) fits every parameter afresh at the corner signoff gives it, from block
decks that include that corner's models and cells (comparator and test switch extracted): the ladder's
taps, the comparator chain's trip at codes 0, 5 and 15 on a 2 mV/us ramp, its delays 50, 20 and 10 mV
past the trip on both edges and from the rail, the deglitcher, the test switch and the POR. It then
runs the whole monitor at code 5, transistors and model on one deck. The agreement and the main fitted
parameters are given below.

The figures in the two tables below are from the model bench in the CI run of a085ab0 (comparator and
test switch extracted, the model fitted at each corner). The model meets model_trip250 at 0.31, 1.39
and 0.22 mV and model_step within 6.0, 7.3 and 5.8 ns at typ, slow and fast.

| figure | typ | slow | fast |
|---|---|---|---|
| dtrip250_mv: model against transistors (row model_trip250, at most 5 mV) | 0.31 | 1.39 | 0.22 |
| 250 mV trip, model / transistors (mV) | 248.1 / 248.4 | 248.1 / 249.5 | 247.7 / 248.0 |
| step delay, model / transistors (ns; row model_step, within 50 ns) | 237.5 / 231.5 | 272.7 / 265.4 | 227.3 / 221.5 |
| lad_offset (mV), lad_gain | 0.05, 1.0000 | 0.00, 0.9998 | 0.47, 0.9996 |
| cmp_offset (mV), ramp lag on 2 mV/us (mV) | 1.24, 3.08 | 1.44, 3.15 | 0.65, 3.18 |
| fall: t0 (ns), k (ns V) | 73.1, 2.15 | 74.2, 2.26 | 82.2, 2.28 |
| rise: t0 (ns), k (ns V), t0 against the rail (ns/V) | 452.2, 0.01, 14.2 | 411.4, 0.01, 25.6 | 439.9, 0.09, 35.7 |
| t_ready, t_blank (ns) | 319, 3570 | 398, 5679 | 290, 2084 |
| dg_delay, tau_charge, tau_clear (ns) | 12.2, 46.3, 2.0 | 22.0, 55.5, 4.1 | 7.2, 38.3, 1.3 |
| th_high, th_low (fraction of vdd) | 0.737, 0.433 | 0.785, 0.389 | 0.711, 0.457 |
| r_up, r_down (kOhm) | 7.1, 4.6 | 8.0, 6.5 | 6.7, 4.0 |
| V_fb current 50 mV above / below the trip (nA) | 16.9 / 163.9 | 14.0 / 160.0 | 19.9 / 164.5 |
| r_ladder, r_switch (kOhm) | 448.2, 0.38 | 490.6, 0.74 | 407.4, 0.42 |
| v_release, v_reassert (V) | 0.947, 0.843 | 0.974, 0.854 | 0.904, 0.822 |

The comparator chain's delays on the transistors, against which both edges are fitted, are given below
(same run, extracted, code 5, steps from the opposite settled state). The fall fits t0 + k/|od| within
2-4 %. The rise is a recovery from the fail state that depends little on the overdrive, so its t0 is
taken from the rise to the rail and the form misses the steps by up to 15, 26 and 14 % at typ, slow and
fast.

| overdrive | fall typ / slow / fast (ns) | rise typ / slow / fast (ns) |
|---|---|---|
| 50 mV | 114.6 / 118.5 / 124.5 | 514.3 / 471.1 / 512.7 |
| 20 mV | 175.8 / 178.9 / 191.8 | 472.2 / 560.0 / 424.4 |
| 10 mV | 237.9 / 246.7 / 254.1 | 395.7 / 328.0 / 450.6 |
| from or to the rail | 158.9 / 159.5 / 167.7 | 452.2 / 411.4 / 440.0 |

The model carries what is too long for CI: `make model-sweeps` runs it on a 1 ms train of 20 us pulses
on the whole channel and over the trips of all 16 codes at each corner. The results below are from
`benches/model_sweeps.tcl` on the models that the model bench of commit 8df39a4 fitted at each corner
(`signoff sim`, not CI), written to `build/model/sweeps.txt`.

| corner | worst trip error, 16 codes | largest DNL | 1 ms pulse train: wrong or late flags / expected |
|---|---|---|---|
| typ | 2.45 mV | 0.001 LSB | 0 / 20 |
| slow | 2.26 mV | 0.001 LSB | 0 / 40 |
| fast | 3.14 mV | 0.001 LSB | 0 / 20 |

The model leaves out mismatch and noise, the supply currents other than those on V_fb and vref, the
rail-good detector's lag, the comparator's start-up beyond the ready time, the fall from the rail's
dependence on the rail, and the POR's lockout and delays. The step delay against overdrive is not
plotted: the plotting script takes such a table (`make plots STEP=...`), but no run writes it yet.

## 10 Known limitations

The items below are open, each with its best figure; they stand in `signoff/pending`, which CI
prints.

- **Power of a slow decision** (row cross_power of the project's own, at most 9 uW over any 1 us window
  with V_fb held 1-2 mV past the trip): 9.36 uW at fast, 7.71 uW at typ and 4.05 uW at slow (CI run of
  a085ab0, extracted); 9.25 uW at fast before the comparator's changes for a fall from the rail after
  enable (CI run of eed6181), 11.5 uW before the reference branch was cut to a third of the sense
  current (CI run of ca33589). Its attempts are recorded in the pending list; typ meets its 8 uW target.
  The specification's own power row (9 uW at typ, 3.3 V, steady states) is met at 6.04 uW.
- **Vg settling after enable** misses a 250 ns budget of the project's own (0.87, 0.62 and 0.94 us at
  typ, slow and fast to settle within 2 mV; blk_cmp, CI run of a085ab0, extracted), which does not move
  the trip; the enable rows are met nominally and under mismatch, and a code-0 fall from the rail 1 us
  after enable is flagged within 0.6 ns of one 40 us after, or sooner (section 6).
- **Rail-good at the crossings**: signoff refuses the rail-good bench in the crossings configuration's
  list of corners; `make crossings` runs it one corner at a time. Rail-good under mismatch runs in CI at
  typ, slow and fast.
- **CI time**: `signoff run` of `signoff/daub.toml` alone takes 53 to 61 minutes on 8 cores, and the
  whole of `.ci/run` 22,200 to 25,280 s of processor time (CI runs of 1ec0cd5, 7eb0cbd and a085ab0,
  section 12), against 30 minutes and about 10,000 s aimed at.
- **Thin timing margins** (met): dg_assert_mc 116.3 ns against 120 ns (slow, one of 30 samples),
  enable_valid_mc 917.4 ns against 1 us (fast, 1.8 V, one of 10 samples; the other nine 438-633 ns) and
  decision_fail 754 ns against 800 ns (slow, code 5), CI run of a085ab0 (extracted comparator).

Not run for this commit: wire resistance in the extraction, noise in transient (section 5 gives the
small-signal estimate), the crossings of the ranges (section 11 gives those of ff8eb84, whose
comparator layout had one substrate tie fewer and whose step bench one more fall), the model sweeps (section 9) and decision times from code sequences other
than the decision bench's (section 7). Only the comparator and the test switch are drawn.

## 11 Crossings of the ranges

Each block's own bench and the step and por benches were run once at seven corners beyond CI's by
`make crossings` on commit ff8eb84 (extracted comparator and test switch; the comparator's layout had
one substrate tie fewer), rail-good's bench one corner
at a time in the same command. Every row was met at every crossing except por_current, a
typical-corner row, at the hot crossings. The step delay, with its first falls after enable, was
248-324 ns, the worst at ss, 1.08 V, 70 C on the 1.8 V rail. The step bench of that commit had one more
fall (code 15, 40 us after enable) than CI's now has. The figures are recorded in
`crossings/results.md`.

## 12 Verification

Every row above is judged by `signoff run` on the configurations in `signoff/`, which `.ci/run` calls
on a clean clone. In the CI run of a085ab0, `signoff/daub.toml` (every row of the specification and the
project's own) ended SIGNOFF OPEN with 67 of 68 items met, the one failure (cross_power) being on the
pending list, and its three planted faults caught: the deglitcher's resistor at twice its length (row
dg_assert), a sequencer decision kept on the wrong flag level (row logic_bench) and a ladder unit at ten
times its length (row model_trip_abs). `signoff/daub_cmp.toml` and `signoff/daub_tsw.toml` (DRC, LVS,
extraction and one row on each drawn cell alone) ended SIGNOFF PASS, and the fourth planted fault, the
comparator's layout without the vias of its substrate ties, was caught by LVS. The CI times are given
below.

| configuration | time (s) |
|---|---|
| `signoff/daub.toml` | 3623 |
| `signoff/daub_cmp.toml` | 138 |
| `signoff/daub_tsw.toml` | 13 |
| the whole of `.ci/run` | 3804 |

The machine has 8 cores and ran nothing else. The run took 25,280 s of processor time. Both figures are
above what is aimed at (30 minutes, about 10,000 s of processor time). The comparator's boosts after
enable put 26 % more time points in the short enable bench at fast, 1.8 V (2278 against 1802 on
47f05c6, all of them in the microsecond after enable; ngspice on copies of the two run folders, by
hand; no other bench was counted), and the step bench runs 76.5 us with its first falls after enable.
The CI run of ff8eb84, with a 120.5 us step bench and its mismatch row on both rails, took 3985 s and
26,850 s of processor time. The CI runs of 1ec0cd5 and 7eb0cbd, the same benches with one substrate
tie fewer in the comparator's layout, took 3193 and 3458, 110 and 110, and 9 and 10 s for the three
configurations, 3335 and 3602 s in all, and 22,200 and 23,980 s of processor time.
