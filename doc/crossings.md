Written by `make crossings` on commit 1a98b2a with uncommitted changes; run it again rather than editing this page.

# Crossings

Each block's shortest bench ran once at each crossing below, on the schematics, with `signoff sim bench/crossings.toml BENCH --corner CROSSING`. The crossings lie inside the specification's ranges of supply (1.08 to 1.32 V) and temperature (-20 to 85 C) but outside the three CI corners. The threshold bench ran at the crossing's own temperature only, and the column bench ran its two fixed-seed samples. Passives are typical where a crossing names none. The limits are those of the specification and of the project's rows.

The whole run took 37.6 minutes of wall time on a machine with 8 cores, with at most 3 ngspice processes at a time.

**These files changed while the run went on, so its runs may mix two versions:** bench/balance.sp, bench/history.sp, bench/offset.sp, bench/threshold.sp, bench/trip_search.inc.

The sf and fs crossings at 1.08 V with 85 C and at 1.32 V with -20 C were not run. `python3 bench/crossings.py --extra` adds them.

## Crossings

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 85 | typ |
| ss_low_hot | ss | 1.08 | 85 | typ |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| tt_wcs | tt | 1.2 | 27 | wcs |
| sf_low_cold | sf | 1.08 | -20 | typ |
| sf_high_hot | sf | 1.32 | 85 | typ |
| fs_low_cold | fs | 1.08 | -20 | typ |
| fs_high_hot | fs | 1.32 | 85 | typ |

## Column, two fixed-seed samples

The column bench, for the whole column with rm_ctrl. Where a cell holds two values, they are samples 1 and 2.

| crossing | read back wrong (at most 0) | marked (1 to 15) | minority (at least 1) | first-read common mode (mV, at most 50) | result | time (s) |
|---|---|---|---|---|---|---|
| ff_low_hot | 0 / 0 | 6 / 9 | 8 / 7 | 39.60 / 38.53 | met | 577 |
| ss_low_hot | 0 / 0 | 7 / 9 | 7 / 7 | 28.33 / 32.30 | met | 587 |
| ss_cold_bcs | 0 / 0 | 8 / 9 | 8 / 7 | 35.31 / 40.53 | met | 593 |
| tt_wcs | 0 / 0 | 7 / 9 | 8 / 7 | 45.39 / 43.21 | met | 526 |
| sf_low_cold | **2 missed** / 0 | 15 / 9 | 7 / 7 | 24.68 / 43.24 | **missed** column | 509 |
| sf_high_hot | 0 / 0 | 8 / 9 | 8 / 7 | 37.97 / 42.53 | met | 547 |
| fs_low_cold | 0 / 0 | 7 / 9 | 8 / 7 | 44.98 / 40.68 | met | 698 |
| fs_high_hot | 0 / 0 | 7 / 9 | 8 / 7 | 43.75 / 43.37 | met | 706 |

## Injected threshold and bias

The threshold bench, for rm_bias and the injection units of rm_sa.

| crossing | no-threshold trip (mV) | low p (mV, 7.5 to 12.5) | low n (mV, 7.5 to 12.5) | high p (mV, 16 to 24) | high n (mV, 16 to 24) | low against static (mV, at most 0.5) | high against static (mV, at most 1) | injected charge (%, at least 95) | replica drain (V, at least 0.3) | result | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | -0.009 | 11.11 | 11.09 | 22.20 | 22.17 | 0.062 | 0.108 | 100.00 | 0.456 | met | 122 |
| ss_low_hot | -0.009 | 11.08 | 11.10 | 22.18 | 22.19 | 0.032 | 0.079 | 99.99 | 0.360 | met | 106 |
| ss_cold_bcs | -0.009 | 9.75 | 9.77 | 19.54 | 19.55 | 0.032 | 0.079 | 99.99 | 0.315 | met | 137 |
| tt_wcs | -0.009 | 9.64 | 9.66 | 19.32 | 19.29 | 0.032 | 0.062 | 99.98 | 0.484 | met | 116 |
| sf_low_cold | -0.009 | 9.90 | 9.87 | 19.79 | 19.76 | 0.062 | 0.108 | 99.98 | 0.338 | met | 110 |
| sf_high_hot | -0.009 | 9.80 | 9.77 | 19.58 | 19.59 | 0.015 | 0.032 | 99.98 | 0.603 | **failed**: row static_threshold_low not measured: static_low_diff_mv is 0.0147 against at most 0.5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["static_low_diff_mv"] | 113 |
| fs_low_cold | -0.009 | 10.04 | 10.06 | 20.09 | 20.11 | 0.032 | 0.079 | 100.00 | 0.374 | met | 148 |
| fs_high_hot | -0.009 | 10.00 | 9.97 | 19.98 | 20.00 | 0.062 | 0.126 | 99.98 | 0.641 | met | 129 |

## Read history

The history bench, for rm_sa.

| crossing | trip after a 1 (mV) | trip after a 0 (mV) | difference (mV, at most 0.25) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 104 |
| ss_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 106 |
| ss_cold_bcs | -0.4395 | 0.4612 | **0.9007 missed** | **missed** read_history | 115 |
| tt_wcs | -0.0087 | -0.0087 | 0.0000 | met | 124 |
| sf_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 90 |
| sf_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 96 |
| fs_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 81 |
| fs_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 84 |

## Read cycle and common mode

The read bench, for rm_sa, rm_sactl and rm_colsw.

| crossing | read cycle (ns, at most 20) | SAE to DOUT (ns, at most 4.5) | common mode at evaluate (mV, at most 50) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | 17.80 | 2.30 | 38.02 | met | 26 |
| ss_low_hot | 18.79 | 3.29 | 10.52 | met | 21 |
| ss_cold_bcs | 18.38 | 2.88 | 6.88 | met | 21 |
| tt_wcs | 17.55 | 2.05 | 39.47 | met | 19 |
| sf_low_cold | 17.74 | 2.24 | 22.91 | met | 22 |
| sf_high_hot | 17.41 | 1.91 | **68.97 missed** | **missed** read_common_mode | 22 |
| fs_low_cold | 17.87 | 2.37 | 18.58 | met | 23 |
| fs_high_hot | 17.50 | 2.00 | **51.00 missed** | **missed** read_common_mode | 26 |

## Input-referred noise

The noise bench, for rm_sa.

| crossing | gain at decision | noise at decision (mV, at most 1) | result | time (s) |
|---|---|---|---|---|
| ff_low_hot | 2.147 | **1.131 missed** | **missed** noise | 7 |
| ss_low_hot | 1.928 | **1.313 missed** | **missed** noise | 7 |
| ss_cold_bcs | 2.320 | 0.878 | met | 9 |
| tt_wcs | 2.394 | **1.006 missed** | **missed** noise | 7 |
| sf_low_cold | 2.487 | 0.848 | met | 10 |
| sf_high_hot | 2.223 | **1.317 missed** | **missed** noise | 12 |
| fs_low_cold | 2.497 | 0.739 | met | 10 |
| fs_high_hot | 2.299 | **1.143 missed** | **missed** noise | 8 |

## Rows missed and runs failed

- column at sf_low_cold, row column missed: 2 (at most 0) at sf_low_cold sample 1; 2 values from 0 to 2, 1 outside
- threshold at sf_high_hot failed: row static_threshold_low not measured: static_low_diff_mv is 0.0147 against at most 0.5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["static_low_diff_mv"]
- history at ss_cold_bcs, row read_history missed: 0.900684 mV (at most 0.25) at ss_cold_bcs
- read at sf_high_hot, row read_common_mode missed: 68.97103 mV (at most 50) at sf_high_hot
- read at fs_high_hot, row read_common_mode missed: 50.99878 mV (at most 50) at fs_high_hot
- noise at ff_low_hot, row noise missed: 1.131435 mV (at most 1) at ff_low_hot
- noise at ss_low_hot, row noise missed: 1.312536 mV (at most 1) at ss_low_hot
- noise at tt_wcs, row noise missed: 1.005589 mV (at most 1) at tt_wcs
- noise at sf_high_hot, row noise missed: 1.317392 mV (at most 1) at sf_high_hot
- noise at fs_high_hot, row noise missed: 1.142911 mV (at most 1) at fs_high_hot

Each run's output and logs are in its own folder under /tmp/work_cross/run.
