# Design-review coverage

Each finding of the design review of the plan (one reading round, three reviews side by side) and each
case of the second review, with the bench and row or recorded run that shows it handled. Status is what
the named run showed ("CI run" is `bash .ci/run` on a clean clone of commit 9ea2b16, 2026-12-20); the figures and the run that made them stand in the README's results table.

| finding | what is run | row or figure | status |
|---|---|---|---|
| DR-1 Shared gate undefined when disabled, slow at enable | `enable` bench: six monitors after 1 ms disabled, codes 0 and 15, both rails (the row's `at`); `power` bench disabled windows with V_fb at vrail and at 250 mV; `blk_cmp` run 3 (code 15, V_fb 400 mV, 1 ms disabled) | enable_valid, ifb | handled: enable_valid 457-877 ns over corners and rails, worst at fast with a 1.8 V rail; ifb 97 nA worst, disabled windows about 0 nA (CI run of commit 9ea2b16, schematic) |
| DR-2 False flag at every enable | `enable` bench case "V_fb falling from vrail as en rises" (flag must stay 0; valid_ns is the last wrong level); `blk_dg` startup_glitch | enable_valid; blk_dg.startup_glitch | handled: no flag pulse in the falling cases at any corner or rail; dg_startup 0 (CI run, schematic) |
| DR-3 Channel bench scored late, or passed with nothing tested | `channel` bench: en 2 us before the pulse, the same rectifier scenario at every corner, 50 kOhm crossing mid-pulse, 30 kOhm never; `expected` printed and zero expected is an error; scoring tested in `tests/test_channel_measure.py` | function_typ, channel | handled: errors 0 and expected 1 at typ, slow, fast (CI run, schematic); the planted fault (deglitcher with twice its time constant) is not built yet and is pending |
| DR-4 Deglitcher hold band against its delay | `blk_dg` with single pulses and 13.56 MHz trains at typ, slow, fast (ignore_ns, assert_ns, hold_pct); `step` bench at slow on both rails | step_delay; blk_dg figures | handled: dg_ignore 50-100 ns, dg_assert 54-106 ns, trains up to 70 % fail duty held (the highest duty tried); step_delay 164-353 ns over corners and rails (CI run, schematic) |
| DR-5 Rail-swinging first stage too slow at small overdrive | second stage compares M1's drain with Vg; `search` bench: +/-10 mV decisions at 1 MHz through the test switch at codes 5/6 and 13/14; `blk_cmp` 10 mV steps | search_260*, search_420* | handled: codes 5 and 13 at every corner (CI run, schematic); comparator alone 10 mV decisions 83-151 ns falling, 444-485 ns rising (blk_cmp in the same CI run, schematic) |
| DR-6 CG offset moves with the rail | `trip` bench at vrail 1.8 and 3.3 V (the rows' `at`), all 16 codes | trip_error, dnl, monotonic | handled: trip_error 0.63-3.42 mV over both rails and corners; the same code moves by at most about 0.3 mV between rails (trip figures, CI run, schematic) |
| DR-7 Exact sequencer codes need a tighter typical error | `trip` figures trip5, trip6, trip13, trip14 at typ (budget 5 mV); `search` bench on transistors at every corner; the model's delay fit is not built yet | search_*; model rows pending | handled on transistors: codes 5, 6, 13, 14 within 1.8 mV at typ on both rails (trip5..trip14, CI run); search exact at typ. The model and its delay fit are pending |
| DR-8 Rail collapse left the flag at 0 | `supplies` bench phases 3 and 4: vrail 3.3 -> 1.5 V and -> 0 V with vdd up, flag 1 within 2 us, 0 after the rail returns | supplies_errors | handled: supplies_errors 0 at every corner; rail-good 1.565-1.614 V falling, 1.70-1.73 V rising (blk_cmp in the same CI run, schematic) |
| DR-9 vdd loss or vrail first left the rail side enabled | `supplies` bench phases 1, 5, 6 (vrail first, vdd collapse, 0.7 V brown-out, latches started wrong): en_r, tst_r, rail current, vth below vdd + 0.1 V; `blk_lsup` with the latch forced on by .ic | supplies_errors, supplies_vth | handled: supplies_errors 0, supplies_vth 0.0016 mV worst (CI run); up-shifter off 2.6 us after vdd loss at slow, 1.8 V rail (blk_lsup by signoff sim outside CI, schematic; listed as lsup_vdd_loss) |
| DR-10 Trip bench measured its own ramp | `trip` bench: a half-rate twin at code 5; ramp_lag_mv must stay within 1 mV | trip.ramp_lag_mv (row trip_ramp_lag) | handled: ramp_lag_mv 0.29-0.42 mV (CI run, schematic) |

## Second review of the plan

| case | what is run | row | status |
|---|---|---|---|
| 1. Flag goes to 0 when the channel rail vanishes, because rdy disarms the deglitcher | The case held for the plan: with ok and rdy both forced low by the down-shifters, an arm of rdy AND en would hold flag at 0 with the rail gone. The deglitcher now counts a low rdy as a failure once the enable's start-up blank is over (blank ends when rdy rises, or after 2.1-5.7 us when it never does), so a collapsed rail flags fast after start-up and enabling with no rail flags after the blank. `supplies` phase 4 (vrail 3.3 -> 0 V with V_fb following, vdd up, enabled: flag 1); `blk_dg` t_blank_ns, rdyloss_ns, rdyloss_early_ns | supplies_errors | fixed: rail_collapse_flag 0 at every corner (CI run, schematic); dg_blank 2.1-5.7 us |
