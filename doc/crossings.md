Written by `python3 bench/crossings.py --extra --slots 5` on commit fa0474d; run it again rather than editing this page.

# Crossings

Each block's shortest bench ran once at each crossing below, on the schematics, with `signoff sim bench/crossings.toml BENCH --corner CROSSING`. The crossings lie inside the specification's ranges of supply (1.08 to 1.32 V) and temperature (-20 to 85 C) but outside the three CI corners. The threshold bench ran at the crossing's own temperature only, and the column bench ran its two fixed-seed samples. Passives are typical where a crossing names none. The limits are those of the specification and of the project's rows.

The whole run took 23.6 minutes of wall time on a machine with 8 cores, with at most 5 ngspice processes at a time.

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
| sf_low_hot | sf | 1.08 | 85 | typ |
| sf_high_cold | sf | 1.32 | -20 | typ |
| fs_low_hot | fs | 1.08 | 85 | typ |
| fs_high_cold | fs | 1.32 | -20 | typ |

## Column, two fixed-seed samples

The column bench, for the whole column with rm_ctrl. Where a cell holds two values, they are samples 1 and 2.

| crossing | read back wrong (at most 0) | marked (1 to 15) | minority (at least 1) | first-read common mode (mV, at most 50) | result | time (s) |
|---|---|---|---|---|---|---|
| ff_low_hot | 0 / 0 | 6 / 9 | 8 / 7 | 26.25 / 25.59 | met | 351 |
| ss_low_hot | 0 / 0 | 7 / 9 | 7 / 7 | 20.59 / 20.88 | met | 350 |
| ss_cold_bcs | 0 / 0 | 7 / 9 | 8 / 7 | 27.34 / 26.01 | met | 360 |
| tt_wcs | 0 / 0 | 7 / 9 | 8 / 7 | 30.80 / 29.92 | met | 363 |
| sf_low_cold | 0 / 0 | 7 / 9 | 7 / 7 | 30.79 / 29.90 | met | 355 |
| sf_high_hot | 0 / 0 | 7 / 9 | 7 / 7 | 30.00 / 29.29 | met | 473 |
| fs_low_cold | 0 / 0 | 7 / 9 | 8 / 7 | 32.83 / 31.11 | met | 466 |
| fs_high_hot | 0 / 0 | 7 / 9 | 8 / 7 | 29.33 / 28.96 | met | 479 |
| sf_low_hot | 0 / 0 | 6 / 9 | 7 / 7 | 23.84 / 24.24 | met | 465 |
| sf_high_cold | 0 / 0 | 7 / 9 | 7 / 7 | 33.14 / 31.72 | met | 498 |
| fs_low_hot | 0 / 0 | 6 / 9 | 8 / 7 | 28.47 / 28.25 | met | 443 |
| fs_high_cold | 0 / 0 | 7 / 9 | 8 / 7 | 32.40 / 31.67 | met | 477 |

## Injected threshold and bias

The threshold bench, for rm_bias and the injection units of rm_sa.

| crossing | no-threshold trip (mV) | low p (mV, 7.5 to 12.5) | low n (mV, 7.5 to 12.5) | high p (mV, 16 to 24) | high n (mV, 16 to 24) | low against static (mV, at most 0.5) | high against static (mV, at most 1) | injected charge (%, at least 95) | replica drain (V, at least 0.3) | result | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | -0.000 | 11.11 | 11.11 | 22.20 | 22.20 | 0.059 | 0.106 | 100.34 | 0.456 | met | 89 |
| ss_low_hot | -0.000 | 11.10 | 11.10 | 22.20 | 22.20 | 0.035 | 0.082 | 100.23 | 0.360 | met | 89 |
| ss_cold_bcs | -0.000 | 9.78 | 9.78 | 19.56 | 19.56 | 0.035 | 0.082 | 100.33 | 0.315 | met | 101 |
| tt_wcs | -0.000 | 9.67 | 9.67 | 19.32 | 19.32 | 0.035 | 0.059 | 100.25 | 0.484 | met | 92 |
| sf_low_cold | -0.000 | 9.90 | 9.90 | 19.79 | 19.79 | 0.059 | 0.106 | 100.48 | 0.338 | met | 88 |
| sf_high_hot | -0.000 | 9.79 | 9.79 | 19.57 | 19.57 | 0.012 | 0.012 | 100.03 | 0.603 | met | 87 |
| fs_low_cold | -0.000 | 10.06 | 10.06 | 20.11 | 20.11 | 0.035 | 0.082 | 100.22 | 0.374 | met | 84 |
| fs_high_hot | -0.000 | 10.02 | 10.02 | 20.00 | 20.00 | 0.082 | 0.129 | 100.55 | 0.641 | met | 84 |
| sf_low_hot | -0.000 | 11.06 | 11.06 | 22.15 | 22.15 | 0.035 | 0.106 | 100.40 | 0.387 | met | 90 |
| sf_high_cold | -0.000 | 8.76 | 8.76 | 17.53 | 17.53 | 0.012 | 0.035 | 100.18 | 0.554 | met | 94 |
| fs_low_hot | -0.000 | 11.22 | 11.22 | 22.39 | 22.39 | 0.082 | 0.152 | 100.41 | 0.426 | met | 87 |
| fs_high_cold | -0.000 | 9.01 | 9.01 | 18.01 | 18.01 | 0.059 | 0.106 | 100.53 | 0.589 | met | 86 |

## Read history

The history bench, for rm_sa.

| crossing | trip after a 1 (mV) | trip after a 0 (mV) | difference (mV, at most 0.25) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 54 |
| ss_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 52 |
| ss_cold_bcs | -0.2829 | 0.3045 | **0.5874 missed** | **missed** read_history | 59 |
| tt_wcs | -0.0087 | -0.0087 | 0.0000 | met | 57 |
| sf_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 60 |
| sf_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 62 |
| fs_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 54 |
| fs_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 57 |
| sf_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 52 |
| sf_high_cold | -0.0087 | -0.0087 | 0.0000 | met | 61 |
| fs_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 51 |
| fs_high_cold | -0.0087 | -0.0087 | 0.0000 | met | 61 |

## Read cycle and common mode

The read bench, for rm_sa, rm_sactl and rm_colsw.

| crossing | read cycle (ns, at most 20) | SAE to DOUT (ns, at most 4.5) | common mode at evaluate (mV, at most 50) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | 17.77 | 2.27 | 36.94 | met | 16 |
| ss_low_hot | 18.75 | 3.25 | 9.22 | met | 17 |
| ss_cold_bcs | 18.36 | 2.86 | 6.68 | met | 16 |
| tt_wcs | 17.54 | 2.04 | 38.71 | met | 15 |
| sf_low_cold | 17.73 | 2.23 | 22.78 | met | 18 |
| sf_high_hot | 17.39 | 1.89 | **67.06 missed** | **missed** read_common_mode | 15 |
| fs_low_cold | 17.88 | 2.38 | 18.70 | met | 16 |
| fs_high_hot | 17.48 | 1.98 | 48.93 | met | 15 |
| sf_low_hot | 18.11 | 2.61 | 31.90 | met | 15 |
| sf_high_cold | 17.00 | 1.50 | **52.97 missed** | **missed** read_common_mode | 16 |
| fs_low_hot | 18.29 | 2.79 | 19.25 | met | 15 |
| fs_high_cold | 17.05 | 1.55 | 40.99 | met | 14 |

## Input-referred noise

The noise bench, for rm_sa.

| crossing | gain at decision | noise at decision (mV, at most 1) | result | time (s) |
|---|---|---|---|---|
| ff_low_hot | 1.769 | 0.815 | met | 5 |
| ss_low_hot | 1.606 | 0.918 | met | 5 |
| ss_cold_bcs | 1.814 | 0.661 | met | 5 |
| tt_wcs | 1.920 | 0.713 | met | 5 |
| sf_low_cold | 1.948 | 0.633 | met | 5 |
| sf_high_hot | 1.834 | 0.879 | met | 5 |
| fs_low_cold | 1.923 | 0.589 | met | 5 |
| fs_high_hot | 1.878 | 0.809 | met | 5 |
| sf_low_hot | 1.666 | 0.902 | met | 5 |
| sf_high_cold | 2.049 | 0.634 | met | 5 |
| fs_low_hot | 1.703 | 0.816 | met | 5 |
| fs_high_cold | 2.106 | 0.585 | met | 5 |

## Rows missed and runs failed

- history at ss_cold_bcs, row read_history missed: 0.587402 mV (at most 0.25) at ss_cold_bcs
- read at sf_high_hot, row read_common_mode missed: 67.06142 mV (at most 50) at sf_high_hot
- read at sf_high_cold, row read_common_mode missed: 52.97129 mV (at most 50) at sf_high_cold

Each run's output and logs are in its own folder under build/crossings.
