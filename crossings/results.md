# DAUB crossings of the ranges

## 1 Run

Each block's own bench and the step and por benches were run once at six corners that the
specification's ranges allow beyond the three of CI, by `make crossings JOBS=1` on commit b90d04a
(`signoff sim` with `crossings/daub_crossings.toml`, signoff 1.6c, ngspice 45, no mismatch samples). The
comparator and the test switch were simulated from their extracted layouts, with wiring capacitance, and
every other block from its schematic. The run took 99 minutes on one core, 89 minutes of it processor
time, while a CI run shared the machine.

Rail-good's own bench, blk_rg, was run afterwards at each corner alone by `make crossings-rg JOBS=1` on
the working tree of commit 67054ed, whose cells, comparator layout and blk_rg deck are those of
b90d04a (extracted comparator, no mismatch samples, 30 s in all). signoff refuses the bench when the
corners of one list differ in vdd ("the deck of bench blk_rg never uses {vdd}"), so `make crossings`
now runs it this way after the other benches.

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
| step_delay, 1.8 V rail (ns) | <= 400 | 283.3 | 306.3 | 269.3 | 309.8 | 267.9 | 302.9 |
| step_delay, 3.3 V rail (ns) | <= 400 | 264.6 | 277.9 | 250.7 | 281.6 | 246.8 | 277.9 |
| por_release, 10 us ramp (V) | 0.80-1.05 | 0.979 | 0.895 | 0.983 | 0.890 | 0.972 | 0.907 |
| por_release, 1 ms ramp (V) | 0.80-1.05 | 0.940 | 0.876 | 0.947 | 0.871 | 0.940 | 0.877 |
| por_reassert, 10 us ramp (V) | >= 0.75 | 0.862 | 0.818 | 0.872 | 0.810 | 0.869 | 0.804 |
| por_reassert, 1 ms ramp (V) | >= 0.75 | 0.903 | 0.836 | 0.911 | 0.829 | 0.904 | 0.835 |
| por_current (uA) | <= 1 | 0.625 | 1.100 | 0.801 | 1.243 | 0.926 | 1.087 |
| cmp_delay (ns) | <= 200 | 162.5 | 189.3 | 163.1 | 170.9 | 151.3 | 170.5 |
| cmp_ready (ns) | <= 450 | 422.0 | 333.7 | 417.4 | 372.4 | 416.7 | 400.5 |
| cmp_rg_stack (pA) | >= 60 | 83.9 | 23172.1 | 83.9 | 23172.1 | 493.2 | 6122.4 |
| cmp_rg_power (nW) | <= 500 | 284.9 | 406.5 | 284.9 | 406.5 | 372.3 | 399.5 |
| ladder_error (mV) | <= 5 | 3.34 | 3.79 | 2.91 | 4.34 | 3.58 | 3.76 |
| ladder_vdd_absent (mV) | <= 100 | -0.0029 | 0.0011 | -0.0028 | 0.0011 | -0.0015 | -0.0012 |
| ladder_brownout (mV) | <= 800 | 0.0005 | 0.1444 | 0.0005 | 0.1457 | 0.0003 | 0.0437 |
| ls_glitch | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tsw_leak (nA) | <= 5 | 0.002 | 0.058 | 0.002 | 0.088 | 0.003 | 0.023 |
| dg_ignore (ns) | >= 40 | 80 | 60 | 70 | 70 | 70 | 70 |
| dg_assert (ns) | <= 120 | 89.9 | 72.3 | 75.8 | 77.3 | 74.3 | 73.0 |
| dg_startup | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dg_blank (ns) | 1500-10000 | 4210 | 3202 | 2921 | 4114 | 3851 | 3152 |
| cmp_rg_mc's figure, rail-good errors (blk_rg, nominal) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row is met at every corner but por_current. That row holds the POR's share of the enabled-power
row, which the specification sets at the typical corner, so CI judges it at typ alone (0.98 uA). The
sign-off judges a row at every corner it is given, so it reports por_current as missed at ff_hot_low,
ff_wcs and tt_hot (1.09-1.24 uA, that is 1.4-1.6 uW at 1.32 V), and `make crossings` ends with an error
for that reason alone.

## 3 Figures without a row

The figures below have no row of their own and are given for the record. On blk_rg's ramps the rail
falls to a 1.5 V hold and rises to a 1.8 V hold at 0.15 V/us, so a falling figure of 1.500 V is a
decision made during the hold, after the detector's lag.

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| rail-good falling, blk_cmp (V) | 1.461 | 1.570 | 1.454 | 1.570 | 1.511 | 1.544 |
| rail-good rising, blk_cmp (V) | 1.693 | 1.752 | 1.684 | 1.752 | 1.691 | 1.728 |
| rail-good falling, blk_rg, 0.15 V/us (V) | 1.500 | 1.548 | 1.500 | 1.548 | 1.510 | 1.523 |
| rail-good rising, blk_rg, 0.15 V/us (V) | 1.765 | 1.777 | 1.773 | 1.777 | 1.740 | 1.757 |
| 10 mV OK-going decision, blk_cmp (ns) | 378 | 391 | 351 | 513 | 483 | 474 |
| Vg settled after enable, blk_cmp (ns) | 1895 | 1301 | 1895 | 1512 | 1864 | 1597 |
| ladder tap current at a decision (nA) | 107.8 | 109.8 | 107.8 | 112.6 | 110.6 | 113.1 |
| ladder settling after enable (ns) | 375 | 304 | 366 | 458 | 453 | 466 |
| ladder settling, code 0 to 15 (ns) | 450 | 514 | 440 | 524 | 444 | 505 |
| up-shifter off after vdd loss, input held high (us) | 2.58 | 0.50 | 2.58 | 0.08 | 0.08 | 0.09 |
| sink at code 6, 1 V (uA) | 50.15 | 50.29 | 50.15 | 50.29 | 50.21 | 50.23 |
| sink knee (mV) | 182 | 195 | 182 | 195 | 180 | 198 |

## 4 Earlier runs

The first crossings run, on the schematic of commit 02b003c, missed ladder_error at four corners (worst
5.68 mV at ff_wcs) with the ladder of that commit, and blk_cmp made no figure at ff_hot_low, because
rail-good's DC solution failed there. A partial rerun on the drawn comparator of commit cf93589 left
blk_cmp without a figure at tt_cold. Both are superseded by the run above, in which every bench made its
figures at every corner.
