# rhombus-mark

rhombus-mark is a stable-PUF-marking macro for IHP SG13G2, meant for the identification block of smart-card and RFID chips. A column of 16 five-transistor cells, each a deliberately mismatched pair of sg13_lv NMOS devices, is read through one latch sense amplifier. During enrolment every cell is read twice, once with a PMOS current injected on its A side (the read returns dV > +t) and once on its B side (dV > -t). A cell whose two reads agree has a mismatch larger than t and is marked stable, and only marked cells are used afterwards, so no error-correcting code is needed. The injected current is a fixed fraction of a replica cell's read current, mirrored through a wide-swing cascode, so that t = I_inj / gm of the cell tracks process and supply. RANGE selects t = 10 mV or 20 mV.

```
 IREF ─► rm_bias ─ VG ────────────────────────────────┐ (cell gates)
            └─ VPB, VPC (wide-swing cascode, 3:141 of the replica read current a unit)
                          │
 WL_EN[15:0] ─► rm_wldrv ×16 ─ WL ─► rm_cell ×16 ─ BLA, BLB ─► rm_colsw ─ SA, SB ─► rm_sa ─► DOUT
                                                                                  ▲
 PRE_N SAE CSEL_N P_TH N_TH RANGE ─► rm_sactl ─ gate lines ───────────────────────┘
 rm_ctrl (SystemVerilog): 16 by 16 cells, settling wait, enrolment, read-back, mask and value pins, DEFECT
```

The threshold is static. Precharge runs the amplifier in its evaluate configuration with SA and SB shorted, so evaluate starts at its own operating point. The equalizer's PMOS half is 2.5 times as wide as its NMOS half, so that the charge each puts on SA and SB as it turns off largely cancels, and the common mode starts evaluate within 39.2 mV of its held level (see the results). The sources are steered by P_TH, N_TH and RANGE for the whole read, and the steering pair sits between each mirror and its cascode, so every cascode stays on SA or SB in every mode and both nodes carry the same capacitance. A source that is off has its cascode gate at VDD. The row and the column switch stay on through the latch, so the cell current and the injected current leave the latch nodes together at the next precharge. On the drawn amplifier the transient trip lies within 0.082 mV of the balance point of a held evaluate at every corner and temperature (see the results).

The bias takes VG from eight series strings of eight diode-connected units and the replica read current I_rep from 24 strings of six cell devices, so that the bias blocks' own mismatch moves t by 1.8 to 2.7 % sigma instead of 5 to 6 %. The replica sits beneath the select and footer of one cell side and carries about 2.9 times a side's current: the footer's drop then falls as VDD rises, I_rep rises with VDD as the cell's current does, and the mismatch-free threshold spans 19 % over the corners and crossings instead of 29 %. The reference mirror has 141 fingers, which centres that span in the windows.

A source that is switched on needs much longer than one precharge to pull its cascode gate down to VPC (about 150 ns at ss, 1.08 V, -20 C in a scratch run on the first bias); the settle bench finds it within 0.01 mV of VPC at the end of rm_ctrl's 40-cycle wait, and VG, VPB and VPC within 0.05 mV of their level at the end of the 64-cycle power-up wait, at every corner. The controller rm_ctrl steps a 16 by 16 array of columns: it reads every cell of a column with the p threshold, then with the n threshold (writing the mask and value bits to the NVM pins), then once more with no threshold, and holds each new select and each new column for 40 clock cycles (200 ns) in precharge, row 0 on, before the first read of its pass. When the array is done it raises DEFECT if fewer cells are marked than pass_min, more than pass_max, or every marked value is the same. The datasheet, `doc/datasheet.md`, gives its ports and timing.

The main figure, the error rate of marked cells read at -20 and 85 C after an enrolment at 27 C, comes from the real-number model in `model/rm_model.sv`. The model bench, `bench/model.py`, runs its own decks on the extracted column at each corner and sample (offset, noise, the DC terms of the threshold, the trips it is compared with, and the temperature shift of 300 cells), then runs the model's equations over 4e6 cells on the high range and 1e6 on the low range in Icarus.

The amplifier rm_sa is drawn by `layout/rm_sa.py` from the kit's PCells, with every matched pair common-centroid and the SA and SB halves mirror images, and every rm_sa row is simulated on its C-only extraction by Magic. The other blocks are simulated from their SPICE netlists, with estimated wire loads for the wiring outside rm_sa. The injection units (mirrors, steering switches, cascodes and their gate switches) sit in a region of their own below a substrate tap row, and every clocked net stays above it: on the first drawing HEAD kicked the cascode sources at SAE, and an injecting unit passed that charge into SA or SB as the latch decided, which put the high-range trip 1.93 mV above the static balance at ss_cold. The script places the pieces by slot and lists every net's Metal2 tracks and Metal3 columns as data, and `make extraction` prints the couplings that matter from the extraction and fails above its bounds:

| coupling on the extraction | first drawing | this drawing |
|---|---|---|
| clocked nets (HEAD, TAIL, LAT, LAT_N, EQ, EQ_N) to the injection units' inner nets | 13.88 fF | 0.001 fF (bound 0.5 fF) |
| HEAD to the cascode sources | 6.62 fF | 0.000 fF (bound 0.1 fF) |
| A side's cascode gates to the B side's | 92.09 fF | 1.50 fF |
| each cascode-gate net in all | 68.9 to 75.7 fF | 15.6 to 17.3 fF |
| SA, SB in all | 32.79, 32.78 fF | 42.28, 42.32 fF |

The first drawing's figures come from `signoff run signoff/rm_sa.toml` and `python3 layout/extraction.py --couplings` on commit 5266534, this drawing's from the same inside `.ci/run` on commit 17ab47f (`make extraction`). The longer latch-node wiring slowed the decision, so the PMOS latch pair is now 6/0.3 um instead of 4/0.5 um. XA and XB are cleared in precharge, and USA and USB run apart, so that a latched answer leaves no charge in the latch for the next read with no threshold (the read-history row below). On a thresholded read the previous answer still moves the trip, through the injecting unit's mirror and cascode sources (see the paragraph after the results).

![rm_sa layout](doc/rm_sa_layout.png)

## Results

Figures from `signoff run signoff/rhombus_mark.toml` inside `.ci/run` on a clean clone of commit 187e4dc (SIGNOFF OPEN: all 51 rows passed, and the only open item is the planted fault short_replica_strings, which escapes its row and is listed in `signoff/pending`), corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Every transistor row uses the extracted rm_sa with the other blocks as SPICE netlists ("extracted" below). Model rows come from the model bench, whose terms come from decks on the same extracted column at the same corner and sample. RTL and flow rows come from the controller in Icarus and through the stock flow. Where a row has a range, the worst value is given. Figures marked outside CI name their own run. The noise row comes from the CI run on a clean clone of commit f0ac674 (SIGNOFF OPEN), where the locked limits hold it at -20, 27 and 85 C at every corner: it misses at 85 C and is listed in `signoff/pending`. That run gave every other row the figure below.

| figure | limit | value | where | source |
|---|---|---|---|---|
| marked cells read back wrong (column, 2 fixed-seed columns, rm_ctrl in the loop) | 0 | 0 | every corner | extracted |
| marked cells of 16, high range | 1 to 15 | 7 to 9 | every corner | extracted |
| minority of ones and zeros in read-back | at least 1 | 7 to 8 | every corner | extracted |
| marked-cell error rate, high range, enrolled at 27 C, read at -20 and 85 C, 4e6 cells | 1e-3 | 0 (no error) | 2 samples a corner | model |
| marked fraction, high range | at least 0.40 | 0.526 to 0.545 | lowest at ss_cold | model |
| marked-cell error rate, low range, 1e6 cells (stretch) | 1e-4 | 0 (no error) | 2 samples a corner | model |
| model threshold against the extracted trip, low range, worse side | 1 mV | 0.02 to 0.07 mV | worst at ss_cold | model and extracted |
| the same, high range | 1 mV | 0.02 to 0.12 mV | worst at ss_cold | model and extracted |
| model's marked fraction against 2Q(t/sigma), 10 and 20 mV | 2% | 1.11% | 1e6 and 4e6 cells | model |
| model's error rate with 5 mV noise against integration | 20% | 1.44% | both ranges | model |
| offset sigma, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | 1.84 to 2.10 mV | worst at ff_hot; stretch **missed** at every corner (1.52 mV over 90 seeds at tt on commit 972648c, outside CI) | extracted |
| injected threshold, low range, p and n, mismatch-free | 7.5 to 12.5 mV | 9.02 to 10.59 mV | every corner at -20, 27, 85 C | extracted |
| injected threshold, high range, p and n, mismatch-free | 16 to 24 mV | 18.07 to 21.16 mV | lowest at ff_hot, -20 C | extracted |
| input-referred noise, .noise referred through the gain at the decision (an estimate), every corner at -20, 27, 85 C | 1 mV rms | 0.66 to 1.054 mV, **missed** | worst at ss_cold, 85 C (ss, 1.08 V); 1.038 mV at tt, 85 C; CI run on commit f0ac674 | extracted |
| read cycle, worse of both answers, 5 mV at the input, SAE 0.5 ns after the phase edge | 20 ns | 17.57 to 18.97 ns | worst at ss_cold | extracted |
| supply current with IREF, reading at 10 MHz, the row on only for each read's 5 ns of precharge and 10 ns of evaluate (held on, as rm_ctrl holds it, the macro draws more) | 100 uA | 43.7 uA | tt | extracted |
| controller bench around the model, failures | 0 | 0 | 7 enrolments of 256 cells | RTL |
| unknown outputs after reset | 0 | 0 | Icarus | RTL |
| setup slack, slow and fast corners, 5% derate | at least 0 | 0.070 ns | slow, SAE output | flow |
| hold slack | at least 0 | 0.103 ns | fast | flow |
| routing and antenna violations | 0 | 0 | | flow |
| injected threshold with mismatch, relative to the same sample's no-threshold trip, low range | 7.5 to 12.5 mV | 8.55 to 10.62 mV | 3 samples at each extreme: tt, 27 C; ss, 1.08 V, 85 C; ff, 1.32 V, -20 C | extracted |
| the same, high range | 16 to 24 mV | 17.39 to 21.52 mV | 3 samples at each extreme | extracted |
| static balance point of a held evaluate, low range | 7.5 to 12.5 mV | 9.03 to 10.61 mV | every corner at -20, 27, 85 C | extracted |
| the same, high range | 16 to 24 mV | 18.06 to 21.20 mV | lowest at ff_hot, -20 C | extracted |
| common mode at the start of evaluate against its held level | 50 mV | 0.5 to 47.2 mV | worst at ff_hot | extracted |
| common mode at the start of the first read after the settling wait | 50 mV | 1.7 to 12.6 mV | worst at ss_cold | extracted |
| transient trip against the static balance, low range | 0.5 mV | 0.015 to 0.059 mV | every corner at -20, 27, 85 C | extracted |
| transient trip against the static balance, high range | 1 mV | 0.035 to 0.082 mV | every corner at -20, 27, 85 C | extracted |
| read cell's charge over evaluate at the trip against its held-evaluate value | at least 95% | 99.6 to 100.1% | every corner at -20, 27, 85 C | extracted |
| trip of a read with no threshold after a latched 1 against a latched 0 | 0.25 mV | 0.039 to 0.117 mV | worst at tt | extracted |
| read replica's drain | at least 0.3 V | 0.340 to 0.677 V | lowest at ss_cold, -20 C | extracted |
| VG, VPB and VPC at the end of the 64-cycle power-up wait, against their settled level | 0.5, 0.5 and 5 mV | 0.043, 0.013 and 0.037 mV at most | worst at ff_hot | extracted |
| cascode gate of a unit switched on, against VPC, at the end of the 40-cycle wait | 5 mV | 0.0004 to 0.0092 mV | worst at ff_hot | extracted |
| SAE at the pin to DOUT, 5 mV at the input, against the flow's constraint | 3.32 ns | 1.56 to 2.97 ns | worst at ss_cold; 3.27 ns at ss, 1.08 V, 85 C (commit 972648c, `signoff sim`, outside CI) | extracted |
| rm_sa alone: DRC, LVS, extraction and its own row | see `signoff/rm_sa.toml` | SIGNOFF PASS | tt and two extremes | drawn |

The rows from "injected threshold with mismatch" down are project rows. The threshold limits are absolute trip points of a mismatch-free read path, so a systematic offset counts against them. The marked-cell error rates are point estimates: no marked cell read back wrong at either read temperature in any of the six runs. With 5 mV of read noise, as in the paper's Table 2, the same model gives 2.41e-4 and 8.59e-3 (model_check). The controller raises SAE on the clock edge that starts the latch phase: the flow holds clock to SAE within 0.5 ns (0.43 ns at its slow corner), the read bench raises SAE that late, and with 5 mV at the input, the only input that bench reads, SAE to DOUT takes at most 3.27 ns and DOUT is valid 0.73 ns before the sampling edge, against 0.5 ns. A read nearer its trip resolves later, and one within a fraction of a millivolt of it can miss the sampling edge and be taken as 0 (runs on the extracted rm_sa outside the project's benches), which only moves the marking of a cell that close to +t or -t; no bench of the project times a read below 5 mV. The read-history row is for the no-threshold read, the only one its bench runs. On a thresholded read the previous answer moves the trip further: when SA latches high, the injecting unit's cascode cuts off and its mirror and cascode sources charge up, and the next read starts from there. At ss_cold on the high range, with the path mismatch-free, a run outside the project's benches put the shift beyond the row's 0.25 mV, with the threshold still inside its window; no bench of the project runs a thresholded read after a latched answer, so the project gives no figure for it. The supply current row drives the row as `bench/power.sp` does, off through the latch and the 80 ns of precharge between reads; rm_ctrl holds the row on through every phase, and the macro then draws more, a figure that no bench of the project gives. The planted faults `crossed_steering` (rm_sactl), `short_replica_strings_window` (rm_bias, caught by balance_high_p at 26.29 mV) and `defect_off_by_one` (rm_ctrl) were caught in that run, and `slipped_interleave` (layout) by the own rule script in its `signoff run signoff/rm_sa.toml`. The same replica defect as `short_replica_strings`, aimed at marked_high, escapes: each replica string is four cell devices long where six are drawn, which raises I_rep only 1.30 times beneath the replica's footer, and the marked fraction stays at 0.410 to 0.423 against 0.40. It stays in as a listed miss. Rows missed or not built are listed in `signoff/pending`, which CI prints, and the failure notes in `doc/failures.md` give each attempt.

The bias blocks' mismatch moves t for every cell of a column alike. Over 30 fixed-seed samples at tt, 27 C on the extracted column (`signoff sim signoff/rhombus_mark.toml threshold --corner tt --at temp=27 --samples 30`, commit 187e4dc, outside CI), the sigma of t relative to each sample's no-threshold trip is 0.211 and 0.253 mV on the low range (p and n reads, 2.22 and 2.65 % of t) and 0.347 and 0.422 mV on the high range (1.81 and 2.20 %), within the 0.38 and 0.48 mV that the windows leave. The mismatch-free static balance runs from 9.03 to 10.77 mV and from 18.06 to 21.50 mV over the CI corners at -20, 27 and 85 C (extracted) and the twelve crossings (schematic, `signoff sim` of the balance bench, commit 187e4dc); each extreme times (1 +- 3 sigma/t) of the worse read gives 8.31 to 11.63 mV and 16.87 to 22.92 mV, inside 7.5 to 12.5 and 16 to 24 mV. The datasheet gives the split over the device groups.

Nothing is signed off until the last line reads SIGNOFF PASS. A release (`signoff run --release`) can't be cut: the pending list holds rows with no recorded attempt yet (the noise row at 85 C, the crossings and logic_warmup), the planted fault that escapes, and the offset's stretch row and the CI budget, whose causes and attempts are recorded in `doc/failures.md`.

### Crossings

The crossings below ran on the schematics of the first drawing and have not been run since the redraw. `make crossings` runs each block's shortest bench, on the schematics, at crossings of process, supply, temperature and passives that lie outside the three CI corners, and writes `doc/crossings.md`. The last run (commit 38a41ec, `python3 bench/crossings.py --extra --slots 5`, 12 crossings, 30.2 minutes on 8 cores) gave, at its worst: the column enrolled and read back with 7 to 9 marked cells, none read back wrong and the first read's common mode within 26.3 mV at every crossing; thresholds of 8.25 to 10.56 mV (low range) and 16.53 to 21.08 mV (high range, lowest at sf, 1.32 V, -20 C), with the transient trip within 0.129 mV of the static balance; a read cycle of 18.84 ns at ss, 1.08 V, 85 C, where SAE to DOUT takes 3.34 ns with 5 mV at the input; the common mode at the start of evaluate within 21.6 mV of its held level; noise up to 0.901 mV. One figure misses its row and is listed in `signoff/pending`: the read history at ss, 1.08 V, -20 C with bcs passives, 0.783 mV against 0.25 mV. The crossings have not been run on the extracted rm_sa. The noise row, which the locked limits hold at -20, 27 and 85 C at every corner, misses at 85 C on the extraction: 1.054 mV at ss, 1.08 V, 85 C and 1.038 mV at tt, 85 C against 1 mV (CI run on commit f0ac674), and that row is listed too.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| IREF | input | 5 uA sourced into the pin |
| WL_EN[15:0] | input | row enable, active high |
| CSEL_N | input | column select, active low |
| PRE_N | input | precharge and equalize, active low |
| SAE | input | latch enable |
| P_TH | input | 1 with N_TH at 0 selects the p threshold (injection on the A side) |
| N_TH | input | 1 with P_TH at 0 selects the n threshold (injection on the B side). Both pins at 0, or both at 1, select no threshold |
| RANGE | input | 0 selects 10 mV, 1 selects 20 mV |
| DOUT | output | 1 when the cell's MA conducts more than MB, valid from the latch phase until PRE_N falls |

A read takes 20 ns: 5 ns of precharge with the row on, 10 ns of evaluate and 5 ns of latch. The controller raises SAE at most 0.5 ns after the clock edge that starts the latch phase and samples DOUT on the edge that ends it. P_TH, N_TH, RANGE and the column select must be steady, with the macro in precharge and a row on, for at least 200 ns before PRE_N rises for a read; rm_ctrl keeps this by changing them only between passes. The controller's own ports are in the datasheet.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make demo    # draws rm_sa, then enrols and reads back two fixed-seed columns at typical and prints each cell's p and n reads, mask, value and read-back, about 6 minutes
make test    # the project's own tests, the controller's bench, the own rule script and the kit's KLayout LVS on rm_sa, signoff run on each configuration, then the extraction's couplings
```

`.ci/run` installs the Python packages of `requirements.txt`, checks that the tools below are on the PATH, and calls `make test`.

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim plug-in for Icarus, Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE` where it is set, else `python3`), Magic and Netgen, Yosys with read_slang and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. The flow's own `make lvs` fails as installed, so `flow/run_flow.sh` stops at `finish`. `signoff run` judges every row of the specification on the project's own benches, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. signoff/rhombus_mark.toml holds the whole column, and signoff/rm_sa.toml holds the drawn amplifier's DRC, LVS and extraction with one row of its own.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and rm_column.spice, which joins them with estimated wire loads outside the drawn amplifier |
| layout/ | the drawing script of rm_sa, the own rule script, the extraction's couplings and run-folder check, the kit LVS wrapper and the layout plot |
| bench/ | ngspice decks of the benches, their shared includes, the column's d_cosim wrapper and its record parser, the model bench and its temperature-shift deck, the demo, the datasheet plots, and the crossings configuration and script |
| logic/ | rm_ctrl, its self-checking Icarus bench around the model, its reset test and the bench script |
| model/ | the real-number model, its runner, its numerical integration and model_check |
| flow/ | the stock OpenROAD flow's configuration, constraints and bench script for rm_ctrl |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its plots, design review, failure notes and the crossings record |
| tests/ | tests of the measurement code and the rule script, their inputs in tests/cases, and the planted faults in tests/faults |

## Run time and CI budget

`.ci/run` on a clean clone of commit f0ac674, with an empty HOME, took 1833 s on 8 cores against a budget of 30 minutes (1800 s), and passed with SIGNOFF OPEN (the noise row at 85 C and the escaping fault above): spec check 1506 s, planted faults 273 s. The circuit and benches are those of commit 187e4dc, with the noise row run at three temperatures, so most of the difference from the run below is the host's: the six added noise runs are short .noise decks. On commit 187e4dc it took 3278 s, also passing with SIGNOFF OPEN (the escaping fault): spec check of signoff/rhombus_mark.toml 2710 s, its four planted faults 492 s, everything else (pip, pytest, the controller's bench, drawing, own rules, kit LVS, signoff run of rm_sa and `make extraction`) about 76 s. The miss is listed in `signoff/pending` (ci_budget). The run on commit 17ab47f took 2669 s: the bias now holds 208 series-parallel devices where it held 18, and every transient deck simulates them, so the spec check's runs add up to 20980 s against 17100 s (the column 36 %, the history 41 %, the model 26 %, the offset 16 % and the threshold 15 % longer a run). Before that, the cause was the host: run side by side, the first drawing's benches (commit 5266534) cost what the redrawn one's do, and eight offset runs of the first drawing at once took 39 to 63 s each, where the CI run on commit 052d491 (1508 s in all) had taken 21 to 42 s for them. The threshold and model benches bracket each threshold's search narrowly (`doc/failures.md`). signoff runs up to eight benches at once, so the spec check is bound by the sum of its runs' times.

The table gives the run on 187e4dc. Wall spans are taken from the run's own files and overlap. The seconds add each run's wall time; the model bench runs up to five ngspice processes at once, each on one thread, so its seconds count its wall time and not its cores.

| step | runs | work a run | wall span | seconds |
|---|---|---|---|---|
| column, 3 corners by 2 fixed-seed columns, rm_ctrl through d_cosim | 6 | one transient of 1800 ns | 886 s | 4749 (716 to 886 s a run) |
| offset, 3 corners by 30 samples | 90 | a balance sweep and 8 to 10 trip reads of 17.5 ns | 1444 s | 6449 (54 to 92 s a run) |
| threshold, 3 corners by 3 temperatures, and 3 extremes by 3 mismatch samples | 18 | 5 balance sweeps, a search of 8 trip reads and 4 of 6, and 2 charge transients | 1337 s | 5131 (224 to 448 s a run) |
| model, 3 corners by 2 samples | 6 | 3 static decks (balance, levels, 2 gain transients and .noise each), a search of 7 trip reads and 4 of 5, the temperature shift of 300 cells, and the model over 4e6 and 1e6 cells in Icarus | 430 s | 1912 (263 to 377 s a run) |
| model_check | 1 | the model over 1e6 and 4e6 cells | 116 s | 116 |
| logic, controller bench and reset test in Icarus | 1 | 7 enrolments of 256 model cells | 16 s | 16 |
| flow, rm_ctrl through the stock OpenROAD flow and timing at both corners | 1 | synthesis to routing on 2 threads | 248 s | 248 |
| balance, held-evaluate DC | 9 | 5 balance sweeps | 101 s | 242 |
| read history | 3 | 20 of 37.5 ns | 368 s | 1054 |
| read cycle | 3 | one of 86 ns | 126 s | 329 |
| noise | 3 | 2, and a .noise | 36 s | 61 |
| supply current | 1 | one of 900 ns | 500 s | 500 |
| settling | 3 | one of 2.75 us | 102 s | 173 |
| whole spec check of rhombus_mark | | | 2710 s | |
| planted faults: short_replica_strings (the model at 3 corners by 2 samples), short_replica_strings_window and crossed_steering (9 balance runs each), defect_off_by_one (the logic bench) | | | 492 s | |

One extracted trip transient of 17.5 ns at ss_cold, with its operating point, took 2.95 to 3.68 s on one core of an otherwise idle machine (eight of them, timed in a scratch run on the CI run folder of commit 865ad8d with the operating point sent to gmin stepping).
