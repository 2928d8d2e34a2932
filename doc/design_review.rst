.. ==========================================================================================
.. design_review.rst  design-review findings, fixes and covering runs
.. ==========================================================================================

DAUB design review
==================

1. Scope
--------

The plan was read by reviewers who had no part in it, each hunting one kind of failure (ordinary
operation; limits, errors and mode changes; the budgets). A second review read the plan again, and a
third read the first whole circuit, whose fixes a further reading checked. Each finding below gives the
failing case, its severity, the fix or the reason for none, and the bench, row or recorded run that
covers it. No limit was eased for any fix.

Severity is graded as follows: a blocker fails a locked row at a corner the specification names; a
major finding fails a row, or leaves a row that cannot show the case; a minor finding costs margin only.

Status figures come from the CI run named in section 6. In that run the comparator (daub_cmp) and the
test switch (daub_tsw) are simulated from their drawn and extracted layouts, with wiring capacitance,
and every other block from its schematic. A figure tagged schematic comes from an earlier run on
schematics alone, named where it is given.

2. Findings on the plan
-----------------------

The following table lists the findings of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Slow, code 15, 1.8 V rail, V_fb 400 mV, enable after a long disable: Vg rises 1.2 V on about 60 fF
       from 40 nA, about 1.8 us. A floating Vg also lets M1 draw from V_fb while disabled.
     - blocker
     - Vg held at vss while disabled, a boost of the reference branch in a window after enable.
     - enable bench (six monitors, codes 0 and 15, both rails, 1 ms disabled); power bench disabled
       windows; rows enable_valid, ifb, idle_*.
     - Handled: enable_valid 412-626 ns over the corners and rails; ifb 164.8 nA (97 nA before the d1 clamp); idle currents 2.27, 58.5 and 0.79 nA at fast.
   * - DR-2
     - Typical, 3.3 V, 50 kOhm, enable at the pulse onset: the deglitcher is released while the
       unbiased comparator reads fail, a flag pulse of about 0.5 us.
     - major
     - M1's drain and ok_r held at OK while disabled; the deglitcher armed by rdy from the rail side.
     - enable bench case with V_fb falling from the rail as en rises; blk_dg startup_glitch; row
       dg_startup.
     - Handled: no false flag in the falling cases at any corner in the nominal runs; dg_startup 0; under mismatch at fast, 1.8 V, 10 samples valid at 438-917 ns (the false flags of earlier runs came from rail-good, section 4).
   * - DR-3
     - 50 kOhm channel with en at the onset: a 400 ns clock from the crossing fails a compliant design,
       and a run with no crossing proves nothing.
     - major
     - en 2 us ahead of the pulse, a mid-pulse crossing at every corner, expected events printed, zero
       expected counted as an error; a deglitcher with twice its time constant planted as a fault.
     - channel bench at every corner; scorer tests; fault dg_resistor_double (fails dg_assert).
     - Handled: errors 0 at every corner, with 1, 2 and 1 expected events at typ, slow and fast; the planted fault fails dg_assert.
   * - DR-4
     - Slow, wcs: holding a 65 % duty 13.56 MHz fail input needs about 160-290 ns of deglitch delay,
       against the 400 ns step.
     - major
     - Asymmetric deglitcher (ignores fail pulses of 40 ns or less, asserts within 120 ns at slow) on
       rppd; the comparator's own bandwidth averages the carrier.
     - blk_dg with single pulses and carrier trains; blk_dg_times under mismatch; rows dg_ignore,
       dg_assert, dg_ignore_mc, dg_assert_mc, step_delay.
     - Handled: dg_ignore 50 ns, dg_assert 106.4 ns (slow); under mismatch 50.0 ns and 116.3 ns; step_delay 253-299 ns.
   * - DR-5
     - Typical, 3.3 V, a search decision at +10 mV: M1's drain climbs about 2 V with 25-36 nA, 1.4-2.2 us
       against the 1 us clock.
     - major
     - The second stage compares M1's drain with Vg, so the drain moves about 0.2 V near the trip.
     - search bench (1 MHz through the test switch, codes 5/6 and 13/14); blk_cmp 10 mV steps.
     - Handled: the search returns 5 and 13 at every corner; a decision at 5 mV from the adjacent code takes 609-677 ns to OK and 683-754 ns to fail (decision bench, section 5).
   * - DR-6
     - Code 0 at 3.3 V against code 15 at 1.8 V: M1's drain-source voltage differs from M2's by up to
       1.4 V, about 13 mV of offset.
     - major
     - At the trip point both drains sit at Vg, so channel-length modulation cancels.
     - trip bench at both rails; rows trip_error, dnl, monotonic.
     - Handled: trip_error 1.72-3.71 mV over both rails and corners; dnl 0.037 LSB.
   * - DR-7
     - 260 and 420 mV sit 10 mV from codes 5/6 and 13/14, so a 15 mV error can return 4 or 12; a model
       fitted at 50 mV misses slow decisions.
     - major
     - Codes 5, 6, 13 and 14 within 5 mV at typical; a transistor search bench at every corner; the
       model fits delay against overdrive.
     - trip figures trip5 to trip14; search rows; model rows model_trip250 and model_step; seq rows
       (CI run of ca33589).
     - Handled: codes 5, 6, 13 and 14 with the hysteresis take 1.37 mV of the 10 mV at typ (decision_margin);
       the transistor search and the sequencer around the model both return 5 and 13 at every corner; the
       model fits the delay at 50, 20 and 10 mV on both edges (dtrip250 0.22-1.39 mV, step within 7.3 ns).
   * - DR-8
     - Typical, enabled, vrail 3.3 V to 0 V or to 1.2 V: the down-shifter's latch holds ok high with no
       drive, and the comparator is out of range between 0.9 and 1.8 V.
     - blocker
     - Rail-good in daub_cmp forces ok_r low below about 1.6 V; daub_ls's output is forced low when the
       rail is absent.
     - supplies bench phases 3 and 4; rows supplies_errors, rail_collapse_flag; blk_cmp rail-good
       figures.
     - Handled: supplies_errors 0 and rail_collapse_flag 0 at every corner.
   * - DR-9
     - Fast, vrail 3.3 V, vdd lost or at 0.7 V: the up-shifters hold en_r and tst_r high, atest tied to
       V_fb, M2 lifts the unpowered ladder.
     - major
     - daub_lsup forces its outputs off below about 0.7 V of vdd; an hv isolation switch between M2 and
       the ladder; latches started wrong by .ic in blk_lsup.
     - supplies bench phases 1, 5 and 6; rows supplies_errors, supplies_vth; blk_lsup.
     - Handled: supplies_errors 0, supplies_vth 0.0048 mV; with its input held high, the up-shifter turns off 2.58 us after vdd steps to 0 at ss_cold, 1.8 V (blk_lsup in the crossings run of b90d04a, outside CI, schematic, whose .ic starts its latches wrong; no row sets a time).
   * - DR-10
     - Any corner, V_fb falling at 5 mV/us: the comparator's lag of 7-10 mV is read as trip error.
     - major
     - A ramp whose halved rate moves the trip by 1 mV or less.
     - trip bench's half-rate twin at code 5; row trip_ramp_lag.
     - Handled: ramp_lag 0.63-0.73 mV.

The second review of the plan found one more case, listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Second review
     - The channel rail vanishes while enabled: the down-shifters force ok and rdy low, and a deglitcher
       armed by rdy AND en would hold flag at 0.
     - blocker
     - The deglitcher counts a low rdy as a failure once the enable's start-up blank is over (the blank
       ends when rdy rises, or after 1.5-10 us when it never does).
     - supplies bench phase 4; blk_dg t_blank_ns; rows rail_collapse_flag, dg_blank.
     - Handled: rail_collapse_flag 0 at every corner; dg_blank 2.08-5.67 us.

3. Findings on the first whole circuit
--------------------------------------

The following table lists the findings on the first whole circuit. Where the further reading amended a
fix (DR-11a to DR-16a), the amended fix is the one built.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-11, DR-11a
     - 30 samples at typical, 1 ms ramp: 6 released at 0.35-0.39 V; at fast one sample re-asserted at
       0.740 V. A larger pair alone would slow the cell's inputs on the 10 us ramps.
     - blocker
     - Delta-Vbe cell of ratio 48 with equal branches (gain from offset to trip about 4), compensated
       by cmim so that its inputs follow the 10 us ramps; a 60 um2 pair with one long mirror; a clamped
       first stage; an hv lockout with an always-on pull-up that holds por_n low below about 0.6 V.
     - por bench, 30 samples at typical on both ramps in CI; rows por_release_mc, por_reassert_mc,
       por_release, por_reassert, por_current.
     - Handled: 30 samples on each ramp at typ release at 0.901-0.958 V and re-assert at 0.827 V or above; on the 10 us ramps at slow and fast they release at 0.885-0.984 V and re-assert at 0.804 V or above (rows por_release_mc_corners, por_reassert_mc_corners); por_current 0.98 uA.
   * - DR-12, DR-12a
     - A 2-sigma draw in the second stage's 0.3/1.2 um mirror moves step delay at fast, 3.3 V, from 353
       to 391 ns; the enable path's six small mirrors add about 245 ns by root sum of squares.
     - major
     - Mirrors, tail, boost and timer slaves lengthened (4-8 um), their gate capacitance in the nominal.
     - step and enable_short benches, 10 samples at fast on both rails; rows step_delay_mc,
       enable_valid_mc.
     - Handled: step, 10 samples at fast, 1.8 V, worst 300.6 ns (on 3.3 V each sample was faster in the CI run of ff8eb84); enable, 10 samples at fast, 1.8 V, 438-917 ns (nine at 438-633 ns, one at 917 ns). Earlier runs missed on enable (7 of 10 samples, worst 1776 ns), through rail-good, not the mirrors (section 4).
   * - DR-13, DR-13a
     - At slow the rectifier held the rail near 3.2 V, so the least-headroom case was never run; at
       1.8 V the scorer would count rail-good's own flag as wrong.
     - major
     - The rectifier's envelope follows the corner's rail; the scorer counts a flag as right while the
       rail is below rail-good's rising threshold (1.75 V) and for 0.4 us after.
     - channel bench at every corner; scorer tests; rows function_typ, channel, rect_crossing.
     - Handled: errors 0 at every corner, expected 1, 2 and 1; rect_crossing 14.1-15.8 us.
   * - DR-14
     - A 25 nA stand-in loaded the ladder's tap where the comparator draws about 100 nA and its boost
       more: up to 6 mV at slow, code 15.
     - major
     - The ladder bench loads each tap with daub_cmp itself; the string first at 135 kOhm, then at
       450 kOhm once the comparator's tap current was cut (DR-18).
     - blk_ladder at every corner; row ladder_error.
     - Handled: ladder_error 3.81 mV worst (slow), with daub_cmp on each tap.
   * - DR-15, DR-15a
     - Eight hv PMOS diodes carry 54 fA near 1.6 V at slow, below the simulator's own shunts, so the
       rail-good tap had no DC solution; widening them cannot span the corners.
     - major
     - Eight lv PMOS diodes, each in its own well, fed from the rail through a capped hv source, with a
       precharge at enable; replicas read the stack current in the drawn cell.
     - blk_cmp operating points at 1.6 and 3.3 V with a 6 pA leak on the tap; blk_rg under mismatch;
       rows cmp_rg_stack, cmp_rg_power, cmp_rg_mc.
     - Handled: stack current 83.9 pA at slow, 1.6 V; feed 285-407 nW at 3.3 V (on vp since section 4's finding); tap moves by a few mV with the 6 pA leak; 20 mismatch samples at each of typ, slow and fast without error.
   * - DR-16, DR-16a
     - Code 5, 3.3 V, V_fb 1 mV past the trip: the decision takes about 1 us and draws up to 80 uA, 57 uW
       over 1 us at fast against 9 uW. Limiting current after the second stage would cost step delay.
     - major
     - A latching second stage (cross-coupled loads 1.5 times the diodes), a limited o4 inverter and
       NOR pull-up, the fail side mirrored at half.
     - cross bench at every corner; rows cross_power, step_delay.
     - Open at fast: 9.36 uW at fast, 7.71 uW at typ, 4.05 uW at slow (9.25, 7.48 and 4.06 uW before DR-27's repair; 11.50, 9.07 and 5.59 uW before DR-18's); step_delay is met. The attempts are recorded in the failures log and the pending list. Listed as cross_power.

4. Findings on the drawn comparator
-----------------------------------

Drawing the comparator changed the circuit (section Layout of the design-failures log), so the same
kind of reading was applied to the drawn cell. The following table lists what it found.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Drawn nodes
     - The first floorplan's 0.72 pF of wiring made the comparator three times slower (step at fast 364
       ns, ready 1146 ns at slow).
     - blocker
     - Compacted routing, resized second-stage tail, timer pull-ups and timing capacitors, rail-good
       trim and mirror for the drawn nodes.
     - every bench on the extracted comparator; rows step_delay, cmp_delay, cmp_ready, supplies_errors.
     - Handled: step 253-299 ns, comparator fall 155-168 ns, ready 284-360 ns.
   * - OK-going decision
     - At 10 mV of overdrive the drawn comparator needed about 1 us to return to OK, because M1's drain
       fell about 0.6 V on the fail side and o3, o4 and the NOR then took 440 ns more.
     - major
     - A fail-side clamp on d1 (XFC on vgh, about 0.15 V below Vg, one load unit of current, a twin
       feed on d1 so the trip is not moved); o3's pull-up at four times the na side, the o4 limit and
       the NOR's pull-up doubled.
     - search bench at every corner; blk_cmp dly_rise10_ns; rows search_260_typ, search_420_typ.
     - Handled: search 5 and 13 at every corner; decision_ok 609-677 ns at 5 mV.
   * - Rail-good at enable
     - Fast, 1.8 V rail, under mismatch: ok_r fell 1.3-1.8 us after enable with the comparator's own
       output at OK, because vp2, the stack feed's gate line, took a microsecond to come down from
       above the rail and st sagged to 1.57 V.
     - major
     - The stack feed on vp, which the window boosts, at 0.5/3 um (115 nA).
     - enable_short, 10 samples at fast, 1.8 V; blk_cmp rail-good figures; row enable_valid_mc.
     - Handled: 438-917 ns (nine samples at 438-633 ns, one at 917 ns).
   * - Clamp twin at 1.8 V
     - Slow, 1.8 V, codes 12 to 15: the clamp's gate node would sit above the rail, so its feed into
       Vg falls while the twin still feeds d1, and the trip moves about 3 mV low (6.0 mV worst).
     - minor
     - None kept. A twin fed through a diode matched to XGH was drawn (commit 0c2e65a) and took the
       trip error to 3.43 mV, but it slowed the flag after enable in one mismatch sample at fast, 1.8 V
       (1349 ns) and was taken out again.
     - trip bench at both rails, row trip_error; enable_short samples, row enable_valid_mc (CI run of
       0c2e65a).
     - Met with margin: trip_error 3.71 mV against 25 mV on the redesigned comparator (6.0 mV in the CI
       run of b90d04a).
   * - Bias line in the layout
     - Adding the clamp moved vbn's spine beside enb_r's (6.5 fF), and the enable edge slowed every
       timer: ready 619 ns at typ.
     - major
     - The new devices placed so that vbn's columns keep their place; vbn and d1 keep an empty column
       on each side of their spines.
     - blk_cmp at every corner; row cmp_ready.
     - Handled: ready 284-360 ns.
   * - Latch-up tie spacing
     - The first row's N+ active (XV2N, XV2E) lay up to 21.5 um from a substrate tie, against the 20 um
       of rule LU.b; the kit's KLayout deck, which judges each active shape whole, passed it.
     - major
     - A substrate tie between XNPBE and XV2N; each n row holds a tie within 20 um of every part of its
       N+ active.
     - signoff's DRC (the kit's deck); a point-sampling script on the GDS, outside the project and CI.
     - Handled: 17.4 um worst in daub_cmp and 3.0 um in daub_tsw (GDS of a085ab0). No check in CI
       measures the distance per part.

5. Findings on the extracted monitor and on the plan's next steps
-----------------------------------------------------------------

The monitor with the comparator and test switch drawn was read again, and cases it did not hold were
run (DR-17 to DR-21). A fresh reader then worked cases through the plan's four-clock search, its power
budget, every block drawn and the eight-channel bank (DR-22 to DR-26). The following table lists what
was found. DR-24 to DR-26 concern the bank, which is not built; each names the bank bench that will
show it.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-17
     - Any V_fb: each trial code was held one clock and flag passed two flops, so the four decisions
       took eight clocks.
     - major
     - One decision a clock: the edge after a trial code samples flag into one flop and sets the next
       trial code; flag is an 800 ns input delay in the flow, not a false path.
     - rtl bench (search_clocks), flow, seq and search benches at every corner; rows search_clocks,
       logic_bench, slack_slow, slack_fast, seq_*, search_*.
     - Handled: search_clocks 4 (Icarus); the sequencer around the model and the transistor search return 5 and 13 at every corner; flow 0 violations, slack 0.376 ns at slow and 0.097 ns at fast with the 5 % derate and flag at an 800 ns input delay; the planted logic fault is caught.
   * - DR-18
     - Typ, 3.3 V, V_fb swept through the trip at 0.3 mV/us: 9.07 uW over the worst 1 us (steady
       7.2 uW, 2.7 uW of it in a 135 kOhm string set by the comparator's 100 nA tap current).
     - major
     - The reference side at a third of the sense side's current at equal density, the d1 clamp's
       current kept off the tap, a 450 kOhm string at 1.33 uA.
     - power and cross benches at every corner; rows power_enabled, cross_power.
     - Handled at typ: power_enabled 6.04 uW (target 6), cross_power 7.71 uW (target 8); cross_power 9.36 uW at fast stays open (4.05 uW at slow); ladder_error 3.49-3.81 mV with daub_cmp on each tap.
   * - DR-19
     - The ready timer's node had no capacitor and its 17 fF of wiring set the ready time (426 ns at
       slow against 450 ns); q, q2 and r1 rested on 12-20 fF of wiring.
     - minor
     - A cmim of three times or more its drawn wiring on each timer node (tb, q, t2, q2, tr, r1), the
       timer currents raised to keep the times.
     - blk_cmp and the enable benches on the drawn cell; rows cmp_ready, enable_valid, enable_valid_mc.
     - Handled: cmp_ready 284-360 ns; enable_valid 412-626 ns; enable_valid_mc 438-917 ns at fast, 1.8 V. The drawn capacitors are 4.2-6.4 um cmim squares; their ratio to each node's extracted wiring was not printed by a bench.
   * - DR-20
     - signoff refused blk_rg with the six crossing corners in one list, though each corner alone runs.
     - minor
     - `make crossings` runs blk_rg one corner at a time and records its figures.
     - crossings record; the narrowed pending row crossings_rg.
     - Handled: rail-good errors 0 at all seven crossing corners, run one corner at a time (crossings record of ff8eb84, extracted comparator). Rail-good under mismatch now also runs in CI at slow and fast (row cmp_rg_mc_corners, 20 samples each, errors 0).
   * - DR-21
     - The CI-time row came from machines running other simulations.
     - minor
     - CI timed with nothing else running; each configuration's time and the processor time recorded.
     - the README's CI times.
     - Open: `signoff run` of daub.toml alone took 3623 s with nothing else running, and the whole of `.ci/run` 3804 s and 25,280 s of processor time (3193 s, 3335 s and 22,200 s in the CI run of 1ec0cd5, 3458 s, 3602 s and 23,980 s in that of 7eb0cbd, the same benches with one substrate tie fewer in the comparator's layout); the row ci_time stays pending.
   * - DR-22
     - Typ, V_fb 260 mV: the last decisions leave 10 mV less the trip error of codes 5, 6, 13 and 14 and
       less the hysteresis; with 5 mV left a first stage slewing as 1/overdrive would miss the clock.
     - major
     - The code-to-flag path budgeted at 800 ns at a 5 mV floor on both edges; the error of those codes
       plus the hysteresis held within 5 mV at typ. The comparator's clamps, latch and routing were
       reworked for it (failures log).
     - decision bench at every corner; rows decision_fail, decision_ok, decision_margin.
     - Handled: decision_fail 683-754 ns, decision_ok 609-677 ns against 800 ns; decision_margin 1.37 mV (codes 5, 6, 13 and 14 with the hysteresis, typ).
   * - DR-23
     - Codes 7 and 8, rail 1.8 to 3.3 V: a plain vbn sink on the tap cannot follow the reference
       current, which rises 15-30 nA with the rail, and on a 600 kOhm string the trip moves 2.6-6 mV.
     - major
     - No sink: the reference current cut at its source (one unit of the sense side's three), so the
       rail's share of it is a third as large.
     - railshift bench at slow and fast, all 16 codes on both rails; rows rail_shift, tap_current.
     - Handled: rail_shift 1.76 mV at slow and 0.55 mV at fast (limit 3 mV); tap_current 32.9 and 31.9 nA.
   * - DR-24
     - Bank: eight slices on codes 7 and 8 each leave 10 nA of the same sign in a shared string; at
       140-150 kOhm of mutual resistance every tap moves 12-13 mV.
     - major
     - The bank's string sized for the sum: 25 kOhm Thevenin or less, 100 kOhm or less in all.
     - the bank's trip bench with the eight slices on any codes (bank budget: trip error within
       10 mV).
     - Open: the bank is not built. Each single channel now puts about 33 nA into its tap, so the sum
       of eight is about 0.26 uA.
   * - DR-25
     - Bank, fast: one slice's enable boost puts 0.19-0.29 uA through M2 into tap 0 for about 95 ns and
       lifts it 19-32 mV, so a neighbour parked 5 mV above its trip flags.
     - major
     - The boost's current kept off the string and the boost ended when Vg arrives.
     - a 1 us bank transient at fast with one slice enabled and its neighbours parked near their
       trips.
     - Open: the bank is not built; the single channel still boosts Vg through M2 into its own tap.
   * - DR-26
     - Bank, regulation: the loop delay is 0.4-0.5 us, 200 pF of storage undershoots about 110 mV with
       50 uA into 50 kOhm, and a light load would be regulated below the rail range.
     - major
     - The ripple bound written from the loop delay, about 1 nF of storage a channel, a rail floor at
       1.8 V plus rail-good's hysteresis held by a second request.
     - the bank's regulation bench (eight loops over 22 us of carrier), timed before it joins CI.
     - Open: the bank is not built.
   * - DR-27
     - V_fb at the rail across enable, a fall 1 us after enable: code 0 in 431 ns at typ, 3.3 V;
       code 15 in 1.07 us at fast (47f05c6, by hand).
     - major
     - A vp2 boost in the window, a diode-limited sink on s0, 2/0.5 um second-stage inputs, a prebias
       on nm, stronger window boosts.
     - step bench's first falls 1 and 40 us after enable; rows step_delay, step_delay_mc.
     - Handled: step_delay 253-299 ns, step_delay_mc 254-301 ns; 248-324 ns at the seven crossings (ff8eb84).
   * - DR-28
     - 5 mV decisions from codes two away, soon after enable or after long holds can exceed the
       clock; the documents gave one time.
     - minor
     - Bench conditions stated; flag sampled a clock later.
     - rows decision_fail, decision_ok.
     - Handled in the documents.

6. Run
------

The status figures come from the CI run of commit a085ab0 (`bash .ci/run` on a clean clone with an empty
HOME, signoff 1.6c, ngspice 45), in which daub_cmp and daub_tsw were simulated from their extracted
layouts and every other block from its schematic. Figures quoted as by hand come from benches run singly
with `signoff sim` or ngspice on a copy of their run folders. Figures of earlier commits are named where
they are given.

Not run for this commit: noise in transient, the crossings of the ranges (`crossings/results.md` holds
those of ff8eb84, whose comparator layout had one substrate tie fewer and whose step bench one more
fall), the model sweeps and decision times from code sequences other than the decision bench's.
