# DAUB crossings of the ranges

## 1 Run

Each block's own bench and the step and por benches were run once at six corners that the
specification's ranges allow beyond the three of CI, by `make crossings` on commit 02b003c (signoff sim
with `crossings/daub_crossings.toml`, ngspice 45, no mismatch samples). Every figure is schematic. The
comparator and the POR were under change when this ran, so the run is to be repeated once those changes
are in.

The corners are listed in the table below. Passives are typical where none are named.

| corner | process | vdd | temp | vrail | passives |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | 1.8 V | typical |
| ff_hot_low | ff | 1.08 V | 70 C | 1.8 V | typical |
| ss_bcs | ss | 1.08 V | 0 C | 1.8 V | res, cap, hbt bcs |
| ff_wcs | ff | 1.32 V | 70 C | 3.3 V | res, cap, hbt wcs |
| tt_cold | tt | 1.2 V | 0 C | 3.3 V | typical |
| tt_hot | tt | 1.2 V | 70 C | 3.3 V | typical |

## 2 Rows

The rows that these benches carry are given below at each corner. The step bench sweeps both rails and
the por bench both ramps at every corner, whatever the corner's own rail.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| step_delay, 1.8 V rail (ns) | <= 400 | 171.1 | 245.6 | 156.6 | 250.4 | 150.5 | 225.1 |
| step_delay, 3.3 V rail (ns) | <= 400 | 187.4 | 369.9 | 173.6 | 374.5 | 182.5 | 287.9 |
| por_release, 10 us ramp (V) | 0.80-1.05 | 0.995 | 0.920 | 0.995 | 0.924 | 0.989 | 0.933 |
| por_release, 1 ms ramp (V) | 0.80-1.05 | 0.955 | 0.888 | 0.961 | 0.882 | 0.952 | 0.893 |
| por_reassert, 10 us ramp (V) | >= 0.75 | 0.846 | 0.777 | 0.862 | 0.757 | 0.847 | 0.771 |
| por_reassert, 1 ms ramp (V) | >= 0.75 | 0.895 | 0.818 | 0.902 | 0.810 | 0.892 | 0.820 |
| cmp_delay (ns) | <= 200 | 68.6 | no run | 69.0 | 126.1 | 83.2 | 127.1 |
| cmp_ready (ns) | <= 450 | 336.6 | no run | 313.0 | 323.8 | 309.1 | 325.7 |
| ladder_error (mV) | <= 5 | **5.34** | **5.13** | 4.89 | **5.68** | 4.95 | **5.06** |
| ladder_vdd_absent (mV) | <= 100 | -0.002 | 0.002 | -0.002 | 0.002 | -0.001 | -0.001 |
| ladder_brownout (mV) | <= 800 | 0.0004 | 0.147 | 0.0004 | 0.148 | -0.0001 | 0.045 |
| ls_glitch | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tsw_leak (nA) | <= 5 | 0.002 | 0.058 | 0.002 | 0.088 | 0.003 | 0.023 |
| dg_ignore (ns) | >= 40 | 80 | 60 | 70 | 70 | 70 | 70 |
| dg_assert (ns) | <= 120 | 89.9 | 72.3 | 75.8 | 77.3 | 74.3 | 73.0 |
| dg_startup | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dg_blank (ns) | 1500-10000 | 4210 | 3202 | 2921 | 4114 | 3851 | 3152 |

The cmp_delay and cmp_ready figures at the five corners that ran are read from the bench's log. The
sign-off gives those two rows no value, because one corner of six made none.

## 3 Failures

- **blk_cmp at ff_hot_low made no figure.** The bench's static-trip DC sweep at the 150 mV tap found no
  operating point (gmin and source stepping and the transient operating point all failed, "timestep too
  small" on vrail), and ngspice's error voids the run. Its transient parts ran and printed the same
  figures as elsewhere (cmp_delay 96.6 ns, cmp_ready 295.9 ns, rail-good 1.618 V falling and 1.733 V
  rising). This is the rail-good divider's DC solution of DR-15, now at ff with a 1.8 V rail.
- **ladder_error misses at four corners** (worst 5.68 mV at ff_wcs, code 15), as at slow in CI: the tap
  carries the comparator's 93-97 nA through the ladder's Thevenin and tree resistance (DR-14).

## 4 Figures without a row

The figures below have no row of their own and are given for the record.

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| rail-good falling, blk_cmp (V) | 1.570 | 1.618 | 1.576 | 1.628 | 1.578 | 1.608 |
| rail-good rising, blk_cmp (V) | 1.713 | 1.733 | 1.719 | 1.743 | 1.694 | 1.725 |
| ladder tap current at a decision (nA) | 92.7 | 94.9 | 92.7 | 96.9 | 95.8 | 96.1 |
| ladder settling after enable (ns) | 396 | 449 | 454 | 127 | 113 | 125 |
| ladder settling, code 0 to 15 (ns) | 348 | 317 | 348 | 295 | 313 | 274 |
| up-shifter off after vdd loss (us) | 2.58 | 0.50 | 2.58 | 0.08 | 0.08 | 0.09 |
| sink at code 6, 1 V (uA) | 50.15 | 50.29 | 50.15 | 50.29 | 50.21 | 50.23 |
| sink knee (mV) | 182 | 195 | 182 | 195 | 180 | 198 |

## 5 Rerun on the drawn comparator

The comparator's, the ladder's and the POR's benches were run again at the same six corners on commit
cf93589, with daub_cmp simulated from its extracted layout (`signoff sim crossings/daub_crossings.toml
blk_cmp blk_ladder blk_tsw por --samples 0`, run by hand with the make target's corners). The run was
stopped before the ladder at tt_hot and the test switch, for want of time; those and the step, level
shifter, deglitcher and sink benches stand as in section 2, on the earlier schematic. The rail-good
mismatch bench (blk_rg) is left out of `make crossings`: signoff refused it at these corners ("the
deck never uses {vdd}") although its row gives the reason.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| cmp_delay (ns) | <= 200 | 162.7 | 190.5 | 163.4 | 174.3 | 150.9 | no run |
| cmp_ready (ns) | <= 450 | 431.3 | 340.1 | 426.8 | 384.8 | 434.7 | no run |
| cmp_rg_stack (pA) | >= 60 | 83.9 | 23474 | 83.9 | 23474 | 493 | no run |
| cmp_rg_power (nW) | <= 500 | 245 | 268 | 245 | 268 | 217 | no run |
| ladder_error (mV) | <= 5 | 2.84 | 3.27 | 2.44 | 3.75 | 3.07 | not run |
| ladder_vdd_absent (mV) | <= 100 | -0.003 | 0.001 | -0.003 | 0.002 | -0.001 | not run |
| ladder_brownout (mV) | <= 800 | 0.0005 | 0.145 | 0.0005 | 0.146 | 0.0004 | not run |
| por_release, 10 us ramp (V) | 0.80-1.05 | 0.979 | 0.895 | 0.983 | 0.890 | 0.972 | 0.907 |
| por_release, 1 ms ramp (V) | 0.80-1.05 | 0.940 | 0.876 | 0.947 | 0.871 | 0.940 | 0.877 |
| por_reassert, 10 us ramp (V) | >= 0.75 | 0.862 | 0.818 | 0.872 | 0.810 | 0.869 | 0.804 |
| por_reassert, 1 ms ramp (V) | >= 0.75 | 0.903 | 0.836 | 0.911 | 0.829 | 0.904 | 0.835 |

Failures of this rerun:

- **blk_cmp at tt_cold made no figure for the sign-off.** A DC sweep of the static trip found no
  operating point ("transient op failed, timestep too small") and its measure fell out of interval;
  the transient parts printed the figures above. The run at tt_hot had not finished when the run was
  stopped.
- **The OK-going 10 mV decision is slow at every crossing** (dly_rise10_ns 849-1096 ns), as in CI.
- **Vg settles slowly where the corner is hot or typical** (t_vg_ns 796-1325 ns at ff_hot_low, ff_wcs
  and tt_cold, 342-346 ns at ss), as in CI (cmp_vg_settle).
- **The rail-good falling threshold on the ramp is 1.46 V at ss_cold and ss_bcs** (1.51-1.57 V
  elsewhere); the rising threshold stays at 1.68-1.75 V.
