# rhombus-mark

rhombus-mark is a stable-PUF-marking macro for IHP SG13G2, meant for the identification block of smart-card and RFID chips. A column of 16 five-transistor cells, each a deliberately mismatched pair of sg13_lv NMOS devices, is read through one latch sense amplifier. During enrolment every cell is read twice, once with a PMOS current injected on its A side (the read returns dV > +t) and once on its B side (dV > -t). A cell whose two reads agree has a mismatch larger than t and is marked stable, and only marked cells are used afterwards, so no error-correcting code is needed. The injected current is a fixed fraction of a replica cell's read current, mirrored through a wide-swing cascode, so that t = I_inj / gm of the cell tracks process and supply. RANGE selects t = 10 mV or 20 mV.

```
 IREF ─► rm_bias ─ VG ────────────────────────────────┐ (cell gates)
            └─ VPB, VPC (wide-swing cascode, 3:51 of the replica read current a unit)
                          │
 WL_EN[15:0] ─► rm_wldrv ×16 ─ WL ─► rm_cell ×16 ─ BLA, BLB ─► rm_colsw ─ SA, SB ─► rm_sa ─► DOUT
                                                                                  ▲
 PRE_N SAE CSEL_N P_TH N_TH RANGE ─► rm_sactl ─ gate lines ───────────────────────┘
 rm_ctrl (SystemVerilog): settling wait, enrolment, read-back, mask and value pins to an external NVM
```

The threshold is static. Precharge runs the amplifier in its evaluate configuration with SA and SB shorted, so evaluate starts at its own operating point. The equalizer's PMOS half is 2.5 times as wide as its NMOS half, so that the charge each puts on SA and SB as it turns off largely cancels, and the common mode starts evaluate within 39.2 mV of its held level (see the results). The sources are steered by P_TH, N_TH and RANGE for the whole read, and the steering pair sits between each mirror and its cascode, so every cascode stays on SA or SB in every mode and both nodes carry the same capacitance. A source that is off has its cascode gate at VDD. The row and the column switch stay on through the latch, so the cell current and the injected current leave the latch nodes together at the next precharge. On the schematic the transient trip lies within 0.1 mV of the balance point of a held evaluate; on the drawn amplifier it lies within 0.62 mV at ff_hot and 0.95 mV at tt, and up to 1.93 mV above it at ss_cold (see the results).

A source that is switched on needs about 150 ns at ss, 1.08 V, -20 C to pull its cascode gate down to VPC, far longer than one precharge. The controller therefore reads every cell with the p threshold, then every cell with the n threshold, then every cell once more with no threshold, and holds each new select for 40 clock cycles (200 ns) in precharge before the first read of its pass.

The amplifier rm_sa is drawn by `layout/rm_sa.py` from the kit's PCells, with every matched pair common-centroid and the SA and SB halves mirror images, and every rm_sa row is simulated on its C-only extraction by Magic. The other blocks are simulated from their SPICE netlists, with estimated wire loads for the wiring outside rm_sa.

![rm_sa layout](doc/rm_sa_layout.png)

## Results

Figures from `signoff run signoff/rhombus_mark.toml` inside `.ci/run` on a clean clone of commit b9487c2 (the same, to the digits shown, as on commit 38a41ec), corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Every row uses the extracted rm_sa with the other blocks as SPICE netlists ("extracted" below); the schematic figures of rm_sa are those of the failure notes. Where a row has a range, the worst value is given. No figure comes from the model, which is not built.

| figure | limit | value | where | source |
|---|---|---|---|---|
| marked cells read back wrong (column, 2 fixed-seed columns, rm_ctrl in the loop) | 0 | 0 | every corner | extracted |
| marked cells of 16, high range | 1 to 15 | 5 to 9 | every corner | extracted |
| minority of ones and zeros in read-back | at least 1 | 6 to 7 | every corner | extracted |
| offset sigma, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | 1.20 to 1.33 mV | worst at ss_cold; stretch met at every corner | extracted |
| injected threshold, low range, p and n, mismatch-free | 7.5 to 12.5 mV | 8.65 to 10.99 mV | every corner at -20, 27, 85 C | extracted |
| injected threshold, high range, p and n, mismatch-free | 16 to 24 mV | 17.45 to 22.41 mV | every corner at -20, 27, 85 C | extracted |
| input-referred noise, .noise referred through the gain at the decision | 1 mV rms | 0.70 to 0.91 mV | worst at ff_hot | extracted |
| read cycle, worse of both answers | 20 ns | 17.54 to 19.22 ns | worst at ss_cold | extracted |
| SAE to DOUT, read bench, for the controller's timing | none yet; the flow will take it | 2.04 ns (ff_hot), 2.49 ns (tt), 3.72 ns (ss_cold) | each corner | extracted |
| supply current with IREF, reading at 10 MHz | 100 uA | 28.8 uA | tt | extracted |
| injected threshold with mismatch, relative to the same sample's no-threshold trip, low range | 7.5 to 12.5 mV | 9.05 to 11.97 mV | 3 samples a corner | extracted |
| the same, high range | 16 to 24 mV | 18.64 to 23.42 mV | 3 samples a corner | extracted |
| static balance point of a held evaluate, low range | 7.5 to 12.5 mV | 8.48 to 10.42 mV | every corner at -20, 27, 85 C | extracted |
| the same, high range | 16 to 24 mV | 16.95 to 20.82 mV | lowest at ff_hot, -20 C | extracted |
| common mode at the start of evaluate against its held level | 50 mV | 3.1 to 39.2 mV | worst at ff_hot | extracted |
| common mode at the start of the first read after the settling wait | 50 mV | 7.7 to 17.1 mV | worst at ss_cold | extracted |
| transient trip against the static balance, low range | 0.5 mV | 0.20 to 0.74 mV | **missed** at ss_cold (0.57 to 0.74 mV) | extracted |
| transient trip against the static balance, high range | 1 mV | 0.53 to 1.93 mV | **missed** at ss_cold (1.58 to 1.93 mV); 0.95 mV at tt | extracted |
| read cell's charge over evaluate at the trip against its held-evaluate value | at least 95% | 103.0 to 110.5% | every corner at -20, 27, 85 C | extracted |
| trip after a latched 1 against a latched 0 | 0.25 mV | 0 to 0.16 mV | worst at ss_cold | extracted |
| read replica's drain | at least 0.3 V | 0.315 to 0.671 V | lowest at ss_cold, -20 C | extracted |
| rm_sa alone: DRC, LVS, extraction and its own row | see `signoff/rm_sa.toml` | SIGNOFF PASS | tt and two extremes | drawn |
| marked-cell error rate, model rows, logic and flow rows | see the specification | not built | | |

The rows from "injected threshold with mismatch" down are project rows. The threshold limits are absolute trip points of a mismatch-free read path, so a systematic offset counts against them. The rows marked missed, and every part not built yet, are listed in `signoff/pending`, which CI prints; the failure notes in `doc/failures.md` give each attempt. The run above ends SIGNOFF OPEN: everything that failed is on the pending list, and nothing is signed off until the last line reads SIGNOFF PASS.

### Crossings

`make crossings` runs each block's shortest bench, on the schematics, at crossings of process, supply, temperature and passives that lie outside the three CI corners, and writes `doc/crossings.md`. The last run (commit 38a41ec, `python3 bench/crossings.py --extra --slots 5`, 12 crossings, 30.2 minutes on 8 cores) gave, at its worst: the column enrolled and read back with 7 to 9 marked cells, none read back wrong and the first read's common mode within 26.3 mV at every crossing; thresholds of 8.25 to 10.56 mV (low range) and 16.53 to 21.08 mV (high range, lowest at sf, 1.32 V, -20 C), with the transient trip within 0.129 mV of the static balance; a read cycle of 18.84 ns at ss, 1.08 V, 85 C, where SAE to DOUT takes 3.34 ns; the common mode at the start of evaluate within 21.6 mV of its held level; noise up to 0.901 mV. One figure misses its row and is listed in `signoff/pending`: the read history at ss, 1.08 V, -20 C with bcs passives, 0.783 mV against 0.25 mV. The crossings have not been run on the extracted rm_sa.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| IREF | input | 5 uA sourced into the pin |
| WL_EN[15:0] | input | row enable, active high |
| CSEL_N | input | column select, active low |
| PRE_N | input | precharge and equalize, active low |
| SAE | input | latch enable |
| P_TH, N_TH | input | 0 0 no threshold, 0 1 p threshold (A side), 1 0 n threshold (B side), 1 1 no threshold |
| RANGE | input | 0 selects 10 mV, 1 selects 20 mV |
| DOUT | output | 1 when the cell's MA conducts more than MB, valid from the latch phase until PRE_N falls |

A read takes 20 ns: 5 ns of precharge with the row on, 10 ns of evaluate and 5 ns of latch. The controller samples DOUT on the clock edge that ends the latch phase. P_TH, N_TH and RANGE must be steady, with the macro in precharge and a row on, for at least 200 ns before PRE_N rises for a read; rm_ctrl keeps this by changing them only between passes.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make demo    # draws rm_sa, then one enrolment and read-back of two fixed-seed columns at typical, with their figures
make test    # the project's own tests, the controller's bench, the own rule script and the kit's KLayout LVS on rm_sa, then signoff run on each configuration
```

`.ci/run` installs the Python packages of `requirements.txt`, checks that the tools below are on the PATH, and calls `make test`.

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim plug-in for Icarus, Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE` where it is set, else `python3`), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every row of the specification on the project's own benches, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. signoff/rhombus_mark.toml holds the whole column, and signoff/rm_sa.toml holds the drawn amplifier's DRC, LVS and extraction with one row of its own.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and rm_column.spice, which joins them with estimated wire loads outside the drawn amplifier |
| layout/ | the drawing script of rm_sa, the own rule script, the kit LVS wrapper and the layout plot |
| bench/ | ngspice decks of the benches, their shared includes, the column's d_cosim wrapper and its record parser, and the crossings configuration and script |
| logic/ | rm_ctrl and its self-checking Icarus bench |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, failure notes, the crossings record and the layout plot |
| tests/ | tests of the measurement code and the rule script, their inputs in tests/cases, and the planted faults in tests/faults |

## Run time and CI budget

`.ci/run` on a clean clone of commit b9487c2, with an empty HOME, took 1302 s (21.7 minutes) on 8 cores, against a budget of 30 minutes (1800 s). Before the three changes below, the same work took 1427 to 1871 s in six runs on commits 9f9fc63 to 865ad8d, one of them over the budget; the run on commit 36f102a, with the first two changes, took 1342 s, and a later run on commit 7e94ac6, with the same benches, 1201 s. signoff runs up to eight ngspice runs at once, one thread each, so the spec check is bound by the sum of its runs' times: 9514 core-seconds on b9487c2 against 10350 on 865ad8d. On this machine a run takes 1.2 to 1.5 times as long when all eight cores are busy as when only a few are (offset sample 1 at tt and at ss_cold, run four at a time, against inside the CI run on commit 36f102a).

- The column bench's 200 MHz clock is a digital source into the controller. As an analog pulse it forced a short time step at each of its 720 edges: a column run at tt went from 51447 time points and 502 s to 28672 points and 303 s, with the same decision record (scratch runs on the CI run folder of commit 865ad8d).
- The read-path benches send every operating point straight to gmin stepping in steps of 2, since direct Newton did not converge from zero there (at tt, within 1000 iterations). On eight operating points at the three corners this took 3124 iterations against 5324 (run folders of commit 865ad8d); an offset run at tt, sample 2, took 27 s instead of 52 s, with the same trip to 1e-7 mV (run folder of commit 36f102a, four runs at once).
- Each static balance search is one DC sweep of dV in a held evaluate, where a secant search took six operating points from scratch. The balance bench went from 264 core-seconds in the CI run on commit 36f102a to 148 on b9487c2, with the same balance points to 1e-4 mV.

The table gives the run on b9487c2. Wall spans are taken from the run's own files and overlap; core-seconds add the runs of a step.

| step | runs | work a run | wall span | core-seconds |
|---|---|---|---|---|
| column, 3 corners by 2 fixed-seed columns, rm_ctrl through d_cosim | 6 | one transient of 1800 ns | 368 s | 2124 |
| offset, 3 corners by 30 samples | 90 | a balance sweep, 8 to 10 trip reads of 17.5 ns (20.5 ns when a read is still balanced) and 2 of 15 ns | 723 s | 3543 (29 to 53 s a run) |
| threshold, 3 corners by 3 temperatures, and 3 corners by 3 mismatch samples | 18 | 5 balance sweeps, 5 searches of 8 trip reads, and 2 charge transients | 544 s | 3012 (127 to 211 s a run) |
| balance, held-evaluate DC | 9 | 5 balance sweeps | 80 s | 148 |
| read history | 3 | 20 of 37.5 ns | 142 s | 416 |
| read cycle | 3 | one of 86 ns | 44 s | 110 |
| noise | 3 | 2, and a .noise | 15 s | 27 |
| supply current | 1 | one of 900 ns | 134 s | 134 |
| whole spec check of rhombus_mark | | | 1233 s | 9514 |
| planted fault crossed_steering, 9 balance runs | 9 | 5 balance sweeps | 29 s | |
| pytest, controller bench, drawing, own rules, kit LVS, and signoff run of rm_sa (DRC, LVS, extraction, the amplifier alone at 3 corners with one transient of 55 ns) | 3 | | about 40 s in all | |

One extracted trip transient of 17.5 ns at ss_cold, with its operating point, took 2.95 to 3.68 s on one core of an otherwise idle machine (eight of them, timed in a scratch run on the CI run folder of commit 865ad8d with the operating point sent to gmin stepping). The model's runs are not built yet and are not in this budget.
