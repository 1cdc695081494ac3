Written by `python3 bench/crossings.py --extra --slots 5` on commit 38a41ec; run it again rather than editing this page.

# Crossings

Each block's shortest bench ran once at each crossing below, on the schematics, with `signoff sim bench/crossings.toml BENCH --corner CROSSING`. The crossings lie inside the specification's ranges of supply (1.08 to 1.32 V) and temperature (-20 to 85 C) but outside the three CI corners. The threshold bench ran at the crossing's own temperature only, and the column bench ran its two fixed-seed samples. Passives are typical where a crossing names none. The limits are those of the specification and of the project's rows.

The whole run took 30.2 minutes of wall time on a machine with 8 cores, with at most 5 ngspice processes at a time.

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
| ff_low_hot | 0 / 0 | 7 / 9 | 8 / 7 | 13.69 / 12.90 | met | 504 |
| ss_low_hot | 0 / 0 | 7 / 9 | 7 / 7 | 14.38 / 10.88 | met | 507 |
| ss_cold_bcs | 0 / 0 | 7 / 9 | 8 / 7 | 15.95 / 12.26 | met | 519 |
| tt_wcs | 0 / 0 | 7 / 9 | 8 / 7 | 14.68 / 13.50 | met | 530 |
| sf_low_cold | 0 / 0 | 7 / 9 | 7 / 7 | 22.04 / 20.89 | met | 524 |
| sf_high_hot | 0 / 0 | 7 / 9 | 7 / 7 | 25.73 / 25.04 | met | 560 |
| fs_low_cold | 0 / 0 | 7 / 9 | 8 / 7 | 5.67 / 4.49 | met | 556 |
| fs_high_hot | 0 / 0 | 7 / 9 | 8 / 7 | 12.89 / 12.28 | met | 557 |
| sf_low_hot | 0 / 0 | 7 / 9 | 7 / 7 | 20.98 / 19.05 | met | 547 |
| sf_high_cold | 0 / 0 | 7 / 9 | 7 / 7 | 26.25 / 25.79 | met | 580 |
| fs_low_hot | 0 / 0 | 7 / 9 | 8 / 7 | 5.90 / 4.37 | met | 503 |
| fs_high_cold | 0 / 0 | 7 / 9 | 8 / 7 | 12.73 / 12.24 | met | 570 |

## Injected threshold and bias

The threshold bench, for rm_bias and the injection units of rm_sa.

| crossing | no-threshold trip (mV) | low p (mV, 7.5 to 12.5) | low n (mV, 7.5 to 12.5) | high p (mV, 16 to 24) | high n (mV, 16 to 24) | low against static (mV, at most 0.5) | high against static (mV, at most 1) | injected charge (%, at least 95) | replica drain (V, at least 0.3) | result | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | -0.000 | 10.45 | 10.45 | 20.90 | 20.90 | 0.035 | 0.082 | 100.44 | 0.456 | met | 117 |
| ss_low_hot | -0.000 | 10.46 | 10.46 | 20.90 | 20.90 | 0.035 | 0.059 | 100.32 | 0.360 | met | 103 |
| ss_cold_bcs | -0.000 | 9.21 | 9.21 | 18.40 | 18.40 | 0.035 | 0.059 | 100.35 | 0.315 | met | 127 |
| tt_wcs | -0.000 | 9.10 | 9.10 | 18.19 | 18.19 | 0.035 | 0.059 | 100.34 | 0.485 | met | 120 |
| sf_low_cold | -0.000 | 9.32 | 9.32 | 18.64 | 18.64 | 0.059 | 0.106 | 100.59 | 0.338 | met | 112 |
| sf_high_hot | -0.000 | 9.22 | 9.22 | 18.45 | 18.45 | 0.012 | 0.035 | 100.21 | 0.603 | met | 109 |
| fs_low_cold | -0.000 | 9.49 | 9.49 | 18.94 | 18.94 | 0.035 | 0.059 | 100.34 | 0.375 | met | 101 |
| fs_high_hot | -0.000 | 9.42 | 9.42 | 18.84 | 18.84 | 0.059 | 0.129 | 100.70 | 0.641 | met | 106 |
| sf_low_hot | -0.000 | 10.42 | 10.42 | 20.84 | 20.84 | 0.035 | 0.082 | 100.43 | 0.387 | met | 98 |
| sf_high_cold | -0.000 | 8.25 | 8.25 | 16.53 | 16.53 | 0.012 | 0.059 | 100.37 | 0.554 | met | 112 |
| fs_low_hot | -0.000 | 10.56 | 10.56 | 21.08 | 21.08 | 0.059 | 0.106 | 100.55 | 0.427 | met | 109 |
| fs_high_cold | -0.000 | 8.49 | 8.49 | 16.96 | 16.96 | 0.059 | 0.106 | 100.63 | 0.590 | met | 114 |

## Read history

The history bench, for rm_sa.

| crossing | trip after a 1 (mV) | trip after a 0 (mV) | difference (mV, at most 0.25) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 72 |
| ss_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 77 |
| ss_cold_bcs | -0.4003 | 0.3829 | **0.7832 missed** | **missed** read_history | 76 |
| tt_wcs | -0.0087 | -0.0087 | 0.0000 | met | 87 |
| sf_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 83 |
| sf_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 81 |
| fs_low_cold | -0.0087 | -0.0087 | 0.0000 | met | 75 |
| fs_high_hot | -0.0087 | -0.0087 | 0.0000 | met | 76 |
| sf_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 72 |
| sf_high_cold | -0.0087 | -0.0087 | 0.0000 | met | 81 |
| fs_low_hot | -0.0087 | -0.0087 | 0.0000 | met | 66 |
| fs_high_cold | -0.0087 | -0.0087 | 0.0000 | met | 77 |

## Read cycle and common mode

The read bench, for rm_sa, rm_sactl and rm_colsw.

| crossing | read cycle (ns, at most 20) | SAE to DOUT (ns, at most 4.5) | common mode at evaluate (mV, at most 50) | result | time (s) |
|---|---|---|---|---|---|
| ff_low_hot | 17.83 | 2.33 | 1.68 | met | 19 |
| ss_low_hot | 18.84 | 3.34 | 13.40 | met | 19 |
| ss_cold_bcs | 18.45 | 2.95 | 21.61 | met | 19 |
| tt_wcs | 17.58 | 2.08 | 0.46 | met | 19 |
| sf_low_cold | 17.79 | 2.29 | 19.32 | met | 19 |
| sf_high_hot | 17.44 | 1.94 | 19.84 | met | 19 |
| fs_low_cold | 17.94 | 2.44 | 11.32 | met | 19 |
| fs_high_hot | 17.53 | 2.03 | 11.21 | met | 19 |
| sf_low_hot | 18.18 | 2.68 | 3.89 | met | 21 |
| sf_high_cold | 17.03 | 1.53 | 0.19 | met | 22 |
| fs_low_hot | 18.36 | 2.86 | 7.76 | met | 23 |
| fs_high_cold | 17.09 | 1.59 | 1.07 | met | 24 |

## Input-referred noise

The noise bench, for rm_sa.

| crossing | gain at decision | noise at decision (mV, at most 1) | result | time (s) |
|---|---|---|---|---|
| ff_low_hot | 1.735 | 0.802 | met | 7 |
| ss_low_hot | 1.574 | 0.901 | met | 9 |
| ss_cold_bcs | 1.773 | 0.650 | met | 12 |
| tt_wcs | 1.884 | 0.703 | met | 8 |
| sf_low_cold | 1.889 | 0.629 | met | 12 |
| sf_high_hot | 1.797 | 0.869 | met | 9 |
| fs_low_cold | 1.883 | 0.580 | met | 9 |
| fs_high_hot | 1.849 | 0.797 | met | 8 |
| sf_low_hot | 1.623 | 0.893 | met | 7 |
| sf_high_cold | 2.003 | 0.629 | met | 8 |
| fs_low_hot | 1.673 | 0.800 | met | 7 |
| fs_high_cold | 2.073 | 0.577 | met | 9 |

## Rows missed and runs failed

- history at ss_cold_bcs, row read_history missed: 0.783203 mV (at most 0.25) at ss_cold_bcs

Each run's output and logs are in its own folder under build/crossings.
