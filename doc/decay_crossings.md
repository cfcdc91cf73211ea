# Decay cell crossings

## 1 Runs

The `cases`, `range` and `final` benches of the decay cell are run outside CI at the crossings of the specification's ranges, at both supply extremes, 1.08 V and 1.32 V. They run on the netlist that `signoff/decay.toml` signs off, Magic's extraction of the drawn cell with the parallel fingers of each device merged by `omegm merge` (`build/merged/decay.spice`, made by `make build/merged/decay.spice`). The crossing corners are defined in `designs/decay/crossings.toml`, which adds them to the sign-off configuration, and are listed in the following table.

| Crossing | MOS | rppd and cap_cmim | Temperature |
|---|---|---|---|
| ss_cold | ss | wcs | -40 C |
| ff_hot | ff | bcs | 85 C |
| tt_slow_passives | tt | wcs | 27 C |
| tt_fast_passives | tt | bcs | 27 C |
| ss_typical_passives | ss | typical | 27 C |
| ff_typical_passives | ff | typical | 27 C |
| ss_fast_passives | ss | bcs | 27 C |
| ff_slow_passives | ff | wcs | 27 C |

`make crossings-decay` runs every crossing, and `make crossings` runs it after the amplifiers' crossings. The runs below were made on 2026-12-25 at commit f2f6d83, on two cores with two ngspice runs at a time. Each crossing was run on its own, first the settling benches and then, once every crossing had run them, the Monte Carlo bench:

    make crossings-decay DECAY_CROSSINGS=CROSSING DECAY_CROSSING_BENCHES="cases range"
    make crossings-decay DECAY_CROSSINGS=CROSSING DECAY_CROSSING_BENCHES=final

The settling benches took 0.9 to 1.6 minutes a crossing at both supplies (9.3 minutes for all eight), and the Monte Carlo bench 5.4 to 6.2 minutes a crossing (46.6 minutes for all eight). Every call exited with 0.

## 2 Calibration

Every settling bench first finds the trim code on t1c1 at 1.2 V and 27 C, on the netlist and the process and passives of its corner, and then runs its cases at the corner's own supply and temperature with that code. The ratios of t1c1 at the codes that the bisection probed, as the benches' logs print them, and the code kept are given in the following table. Where the target of 0.9 lies within a quarter step of the midpoint between two codes, both codes run and the worse figure is reported.

| Crossing | Ratio of t1c1 at the codes probed | Code |
|---|---|---|
| ss_cold | 0.884 (0), 0.962 (1), 1.041 (2), 1.192 (4) | 0 |
| ff_hot | 0.797 (4), 0.899 (6), 0.947 (7) | 6 |
| tt_slow_passives | 0.882 (0), 0.960 (1), 1.038 (2), 1.189 (4) | 0 |
| tt_fast_passives | 0.798 (4), 0.850 (5), 0.900 (6) | 6 |
| ss_typical_passives | 0.862 (2), 0.923 (3), 0.987 (4) | 2 and 3 |
| ff_typical_passives | 0.859 (2), 0.919 (3), 0.983 (4) | 2 and 3 |
| ss_fast_passives | 0.801 (4), 0.853 (5), 0.903 (6) | 6 |
| ff_slow_passives | 0.881 (0), 0.959 (1), 1.037 (2), 1.187 (4) | 0 |

The code follows the passives, whatever the MOS corner. It is 0 with wcs, 2 and 3 with typical and 6 with bcs passives. Both benches printed the same ratios, to the six digits printed, at both supplies of every crossing.

The calibration does not run at a crossing's own temperature. The deck that signoff wrote for ss_cold at 1.08 V was run once more in ngspice with `.temp 27` in place of `.temp -40` and t1c7 as its only case. It printed the same four ratios and code 0 as the run at -40 C, while t1c7 settled at 0.981 of its reference against 0.959 at -40 C, so the calibration ran at 27 C and the case at the crossing's temperature. The deck of ff_hot at 1.08 V, run in the same way with `.temp 27` in place of `.temp 85`, printed the same three ratios and code 6 as at 85 C, and t1c7 settled at 0.962 against 0.983 at 85 C. The tests `decay-calibration-1` to `decay-calibration-4` of `tests/tcl/benches_decay.test` hold the same on ideal amplifiers in every CI run, and catch a bench that calibrates at the run's own temperature or supply.

## 3 Results

The worst figure of each row at each crossing and supply, as `signoff sim` printed it, is given in the following table. The settling rows are given as their least and greatest figure, and the current as the greatest over both benches.

| Crossing | Supply | `final_error` | `settling` | `ripple` | `range_final_error` | `range_settling` | `range_ripple` | Current |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 V | 0.537 mV | 0.847 to 0.959 | 0.0104 mV | 0.858 mV | 0.721 to 1.010 | 0.0197 mV | 90.1 uA |
| ss_cold | 1.32 V | 0.453 mV | 0.839 to 0.950 | 0.0100 mV | 0.889 mV | 0.709 to 0.999 | 0.0189 mV | 93.3 uA |
| ff_hot | 1.08 V | 1.576 mV | 0.883 to 0.983 | 0.0179 mV | 2.726 mV | 0.803 to 1.073 | 0.0228 mV | 95.2 uA |
| ff_hot | 1.32 V | 1.886 mV | 0.883 to 0.981 | 0.0171 mV | 3.764 mV | 0.798 to 1.068 | 0.0219 mV | 97.6 uA |
| tt_slow_passives | 1.08 V | 0.523 mV | 0.848 to 0.975 | 0.0132 mV | 1.007 mV | 0.749 to 1.049 | 0.0250 mV | 92.7 uA |
| tt_slow_passives | 1.32 V | 0.572 mV | 0.847 to 0.972 | 0.0126 mV | 1.128 mV | 0.744 to 1.042 | 0.0244 mV | 95.5 uA |
| tt_fast_passives | 1.08 V | 0.521 mV | 0.874 to 0.966 | 0.0151 mV | 1.002 mV | 0.775 to 1.038 | 0.0200 mV | 92.8 uA |
| tt_fast_passives | 1.32 V | 0.564 mV | 0.872 to 0.963 | 0.0145 mV | 1.111 mV | 0.769 to 1.032 | 0.0188 mV | 95.6 uA |
| ss_typical_passives | 1.08 V | 0.560 mV | 0.833 to 0.947 | 0.0140 mV | 1.052 mV | 0.741 to 1.083 | 0.0231 mV | 90.6 uA |
| ss_typical_passives | 1.32 V | 0.566 mV | 0.829 to 0.942 | 0.0134 mV | 1.110 mV | 0.733 to 1.074 | 0.0226 mV | 93.5 uA |
| ff_typical_passives | 1.08 V | 0.525 mV | 0.829 to 0.937 | 0.0131 mV | 1.006 mV | 0.725 to 1.064 | 0.0220 mV | 94.9 uA |
| ff_typical_passives | 1.32 V | 0.630 mV | 0.828 to 0.935 | 0.0125 mV | 1.289 mV | 0.720 to 1.059 | 0.0211 mV | 97.6 uA |
| ss_fast_passives | 1.08 V | 0.564 mV | 0.878 to 0.971 | 0.0156 mV | 1.052 mV | 0.784 to 1.048 | 0.0206 mV | 90.7 uA |
| ss_fast_passives | 1.32 V | 0.565 mV | 0.873 to 0.966 | 0.0150 mV | 1.107 mV | 0.775 to 1.039 | 0.0194 mV | 93.6 uA |
| ff_slow_passives | 1.08 V | 0.530 mV | 0.847 to 0.971 | 0.0127 mV | 1.014 mV | 0.742 to 1.040 | 0.0246 mV | 94.8 uA |
| ff_slow_passives | 1.32 V | 0.641 mV | 0.847 to 0.969 | 0.0122 mV | 1.319 mV | 0.738 to 1.035 | 0.0235 mV | 97.5 uA |

At every crossing and supply the least settling ratio of the cases is that of t2c2 and the greatest that of t1c7, and over the range list the least is that of w63x1 (a = 31.5 with B[0] alone) and the greatest that of w63x31. The greatest final error is that of t1c1 (the word of t2c1 too) among the cases and that of w1x1, the slowest word, over the range list.

The `final` bench ran 40 fixed-seed mismatch samples at every crossing and both supplies for the row `final_error_mc`. Its figures, the mean less and plus three sigma of each sample's largest deviation over the cases, are given in the following table.

| Crossing | 1.08 V | 1.32 V |
|---|---|---|
| ss_cold | -6.01 to 6.74 mV | -6.25 to 6.75 mV |
| ff_hot | -5.83 to 8.25 mV | -6.15 to 9.01 mV |
| tt_slow_passives | -6.07 to 6.73 mV | -6.31 to 6.98 mV |
| tt_fast_passives | -6.07 to 6.73 mV | -6.31 to 6.98 mV |
| ss_typical_passives | -6.08 to 6.79 mV | -6.34 to 7.02 mV |
| ff_typical_passives | -6.06 to 6.70 mV | -6.32 to 7.01 mV |
| ss_fast_passives | -6.05 to 6.81 mV | -6.33 to 7.02 mV |
| ff_slow_passives | -6.05 to 6.70 mV | -6.33 to 7.02 mV |

## 4 Rows

`signoff sim` judges every row of the benches run at the crossing named, the rows that the table holds at tt only included. Every binding row is met at every crossing and both supplies, so no row is added to `signoff/decay.toml`. The least margins are those of `range_settling` at ss_cold and 1.32 V, where w63x1 settles at 0.709 against the lower bound of 0.7, and of `final_error_mc` at ff_hot and 1.32 V, 9.01 mV against 10 mV. The stretch row `settling_tight` (0.9 to 1.1) is missed at every crossing, with 4 to 22 of the 24 figures that `signoff sim` counted at the two supplies under 0.9 and t2c2 the lowest (0.828 to 0.883). The stretch row `final_error_corners` has the figures of `final_error`.

## 5 Not run

The following were not run at the crossings.

- The loop-gain benches `loop_int` and `loop_sum` were not run, because no row uses them. The `ripple` rows stand for ringing.
- No crossing ran at 1.2 V.
- The sf and fs MOS corners, tt at -40 C or 85 C, ss at -40 C with typical or bcs passives and ff at 85 C with typical or wcs passives were not run.
- The amplifiers' crossings, which `make crossings` runs as well, were not rerun. They are reported in `doc/ota_crossings.md` and `doc/opamp_crossings.md`.
