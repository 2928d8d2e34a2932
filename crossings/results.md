# DAUB crossings of the ranges

## 1 Run

Each block's own bench and the step and por benches were run once at seven corners that the
specification's ranges allow beyond the three of CI, by `make crossings JOBS=8` on commit ff8eb84
(`signoff sim` with `crossings/daub_crossings.toml`, signoff 1.6c, ngspice 45, no mismatch samples). The
comparator and the test switch were simulated from their extracted layouts, with wiring capacitance, and
every other block from its schematic. Rail-good's own bench, blk_rg, ran in the same command one corner
at a time, because signoff refuses it when the corners of one list differ in vdd ("the deck of bench
blk_rg never uses {vdd}"). The run took 1031 s on 8 cores with nothing else running.

The corners are listed in the table below. Passives are typical where none are named.

| corner | process | vdd | temp | vrail | passives |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | 1.8 V | typical |
| ff_hot_low | ff | 1.08 V | 70 C | 1.8 V | typical |
| ss_bcs | ss | 1.08 V | 0 C | 1.8 V | res, cap, hbt bcs |
| ff_wcs | ff | 1.32 V | 70 C | 3.3 V | res, cap, hbt wcs |
| ss_hot | ss | 1.08 V | 70 C | 1.8 V | typical |
| tt_cold | tt | 1.2 V | 0 C | 3.3 V | typical |
| tt_hot | tt | 1.2 V | 70 C | 3.3 V | typical |

## 2 Rows

The rows that these benches carry are given below at each corner. The step bench sweeps both rails and
the por bench both ramps at every corner, whatever the corner's own rail. Its delay is the worst of ten
falls to vth - 50 mV at codes 0, 5 and 15, among them the first fall from the rail 1 us and 40 us after
an enable with V_fb at the rail (codes 0 and 15).

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | ss_hot | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|
| step_delay, 1.8 V rail (ns) | <= 400 | 283.7 | 282.2 | 270.0 | 284.9 | 324.5 | 256.4 | 294.5 |
| step_delay, 3.3 V rail (ns) | <= 400 | 273.1 | 271.1 | 259.3 | 273.9 | 308.0 | 248.2 | 281.2 |
| por_release, 10 us ramp (V) | 0.80-1.05 | 0.979 | 0.895 | 0.983 | 0.890 | 0.916 | 0.972 | 0.907 |
| por_release, 1 ms ramp (V) | 0.80-1.05 | 0.940 | 0.876 | 0.947 | 0.871 | 0.879 | 0.940 | 0.877 |
| por_reassert, 10 us ramp (V) | >= 0.75 | 0.862 | 0.818 | 0.872 | 0.810 | 0.794 | 0.869 | 0.804 |
| por_reassert, 1 ms ramp (V) | >= 0.75 | 0.903 | 0.836 | 0.911 | 0.829 | 0.834 | 0.904 | 0.835 |
| por_current (uA) | <= 1 | 0.625 | 1.100 | 0.801 | 1.243 | 0.774 | 0.926 | 1.087 |
| cmp_delay (ns) | <= 200 | 155.1 | 170.8 | 155.6 | 166.6 | 183.0 | 147.0 | 173.1 |
| cmp_ready (ns) | <= 450 | 338.4 | 288.5 | 316.9 | 320.8 | 340.9 | 309.4 | 324.6 |
| cmp_rg_stack (pA) | >= 60 | 83.9 | 23172.0 | 83.9 | 23172.0 | 1616.8 | 493.2 | 6122.4 |
| cmp_rg_power (nW) | <= 500 | 284.9 | 406.5 | 284.9 | 406.5 | 393.7 | 372.3 | 399.5 |
| ladder_error (mV) | <= 5 | 3.44 | 3.52 | 3.07 | 4.28 | 3.53 | 3.51 | 3.60 |
| ladder_vdd_absent (mV) | <= 100 | -0.0044 | 0.0048 | -0.0044 | 0.0052 | -0.0039 | -0.0019 | -0.0010 |
| ladder_brownout (mV) | <= 800 | 0.0003 | 0.1568 | 0.0003 | 0.1573 | 0.0112 | 0.0002 | 0.0496 |
| ls_glitch | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tsw_leak (nA) | <= 5 | 0.002 | 0.058 | 0.002 | 0.088 | 0.005 | 0.003 | 0.023 |
| dg_ignore (ns) | >= 40 | 80 | 60 | 70 | 70 | 80 | 70 | 70 |
| dg_assert (ns) | <= 120 | 89.9 | 72.3 | 75.8 | 77.3 | 87.0 | 74.3 | 73.0 |
| dg_startup | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dg_blank (ns) | 1500-10000 | 4210 | 3202 | 2921 | 4114 | 3342 | 3851 | 3152 |
| cmp_rg_mc's figure, rail-good errors (blk_rg, nominal) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row is met at every corner but por_current. That row holds the POR's share of the enabled-power
row, which the specification sets at the typical corner, so CI judges it at typ alone. The sign-off
judges a row at every corner it is given, so it reports por_current as missed at ff_hot_low, ff_wcs and
tt_hot (1.09-1.24 uA, that is 1.4-1.6 uW at 1.32 V), and `make crossings` ends with an error for that
reason alone.

The step bench's ten delays at the two hot crossings with the least margin are given below (ns, 1.8 V /
3.3 V rail). The first falls after an enable are no slower than the settled ones.

| fall to vth - 50 mV | ss_hot | tt_hot |
|---|---|---|
| code 0, first fall 1 us after enable | 317.5 / 304.6 | 287.7 / 279.0 |
| code 0, first fall 40 us after enable | 324.5 / 308.0 | 294.5 / 281.2 |
| code 0, from the rail 1.5 us after a fail | 322.9 / 305.4 | 292.7 / 278.6 |
| code 15, first fall 1 us after enable | 253.6 / 245.0 | 226.2 / 225.0 |
| code 15, first fall 40 us after enable | 252.4 / 246.9 | 228.3 / 226.6 |

## 3 Figures without a row

The figures below have no row of their own and are given for the record. On blk_rg's ramps the rail
falls to a 1.5 V hold and rises to a 1.8 V hold at 0.15 V/us, so a falling figure of 1.500 V is a
decision made during the hold, after the detector's lag. The ladder's settling figures are the bench's
settle_15to0_ns and settle_0to15_ns, each the last time the tap is 1 mV or more off its final value
after the code steps.

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs | ss_hot | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| rail-good falling, blk_cmp (V) | 1.458 | 1.570 | 1.450 | 1.571 | 1.521 | 1.510 | 1.544 |
| rail-good rising, blk_cmp (V) | 1.693 | 1.754 | 1.684 | 1.754 | 1.717 | 1.692 | 1.731 |
| rail-good falling, blk_rg, 0.15 V/us (V) | 1.500 | 1.547 | 1.500 | 1.547 | 1.509 | 1.511 | 1.522 |
| rail-good rising, blk_rg, 0.15 V/us (V) | 1.771 | 1.778 | 1.779 | 1.779 | 1.757 | 1.744 | 1.759 |
| 10 mV OK-going decision, blk_cmp (ns) | 319 | 359 | 312 | 443 | 342 | 381 | 411 |
| Vg settled after enable, blk_cmp (ns) | 553 | 858 | 945 | 979 | 749 | 816 | 976 |
| comparator current into the tap at a decision (nA) | 31.4 | 30.4 | 31.4 | 31.1 | 31.5 | 31.6 | 31.6 |
| ladder settling after enable (ns) | 397 | 429 | 361 | 619 | 438 | 421 | 505 |
| ladder settling, code 15 to 0 (ns) | 439 | 481 | 408 | 504 | 484 | 440 | 482 |
| ladder settling, code 0 to 15 (ns) | 163 | 171 | 143 | 659 | 168 | 954 | 593 |
| up-shifter off after vdd loss, input held high (us) | 2.58 | 0.50 | 2.58 | 0.08 | 1.42 | 0.08 | 0.09 |
| sink at code 6, 1 V (uA) | 50.15 | 50.29 | 50.15 | 50.29 | 50.17 | 50.21 | 50.23 |
| sink knee (mV) | 182 | 195 | 182 | 195 | 200 | 180 | 198 |

## 4 Earlier runs

The first crossings run, on the schematic of commit 02b003c, missed ladder_error at four corners (worst
5.68 mV at ff_wcs) with the ladder of that commit, and blk_cmp made no figure at ff_hot_low, because
rail-good's DC solution failed there. A partial rerun on the drawn comparator of commit cf93589 left
blk_cmp without a figure at tt_cold. The run of commit b90d04a, at six corners, met every row but
por_current at the hot crossings, as above; its step bench had no first fall after an enable. These runs
are superseded by the run above, in which every bench made its figures at every corner.
