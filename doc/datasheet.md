# rhombus-mark datasheet

rhombus-mark is a physical unclonable function (PUF) macro for IHP SG13G2, for the identification block of smart-card and RFID chips. Each column holds 16 cells, and each cell is a deliberately mismatched pair of sg13_lv NMOS devices with a footer and two select devices. One latch sense amplifier reads the column. During enrolment every cell is read twice, once with a small PMOS current injected on the A side of the amplifier (the read returns dV > +t) and once on the B side (dV > -t). A cell whose two reads agree has a mismatch larger than t and is marked stable, and only marked cells are used afterwards. Its value is the first read. In the model, whose terms come from the extracted column, no marked cell of 4e6 enrolled at 27 C read back wrong at -20 or 85 C, so no error-correcting code is needed. The injected current is a fixed fraction of a replica cell's read current, so t tracks the cell's gm over process and supply. RANGE selects t = 10 mV or 20 mV.

The enrolment controller rm_ctrl steps a 16 by 16 array of such columns, writes a mask bit and a value bit for every cell to an external non-volatile memory (NVM), and raises DEFECT when the array does not look like a working PUF.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.2 V nominal, 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| reference current IREF | 5 uA sourced into the pin |
| clock of rm_ctrl | 200 MHz, one read phase a cycle |
| cell offset | sigma 30 mV (minimum-area pair, 0.15 by 0.22 um) |

## Column macro ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | bias reference, 5 uA |
| WL_EN[15:0] | input | row enable, active high, one row at a time |
| CSEL_N | input | column select, active low |
| PRE_N | input | precharge and equalize, active low |
| SAE | input | latch enable |
| P_TH | input | 1 with N_TH at 0 selects the p threshold (injection on the A side) |
| N_TH | input | 1 with P_TH at 0 selects the n threshold (injection on the B side). Both pins at 0, or both at 1, select no threshold |
| RANGE | input | 0 selects 10 mV, 1 selects 20 mV |
| DOUT | output | 1 when the cell's MA conducts more than MB, valid from the latch phase until PRE_N falls |

## Controller ports

| port | direction | function |
|---|---|---|
| clk, rst_n | input | 200 MHz clock, asynchronous reset, active low |
| start | input | starts the settling wait and the enrolment |
| range_sel | input | threshold range, taken at start |
| dout[15:0] | input | DOUT of each column |
| pass_min[8:0], pass_max[8:0] | input | bounds on the number of marked cells |
| wl_en[15:0], csel_n[15:0], pre_n, sae, p_th, n_th, range | output | the column macros' inputs, shared but for csel_n |
| nvm_we, nvm_addr[7:0], nvm_mask, nvm_value | output | one strobe a cell during the n pass: its address {column, row}, the mask bit (the two reads agree) and the value (the p read) |
| key_valid, key_addr[7:0], key_bit | output | the read-back with no threshold, one strobe a cell |
| decision_valid, decision_addr[7:0], decision_threshold[1:0], decision_bit | output | every decision, for test |
| done | output | enrolment and read-back are complete |
| defect | output | valid with done |

DEFECT is raised when fewer cells are marked than pass_min, when more are marked than pass_max, or when every marked value is the same. A count equal to either bound is no defect. For 256 cells the expected count is 129 ± 8 on the high range and 189 ± 7 on the low range. The upper bound catches a dead injection, which marks almost every cell, and the third rule a stuck DOUT.

## Timing

A read takes 20 ns: 5 ns of precharge with the row on, 10 ns of evaluate and 5 ns of latch. The controller raises SAE on the clock edge that starts the latch phase and samples DOUT on the edge that ends it, so clock to SAE, SAE to DOUT and a 0.5 ns margin must fit in the 5 ns phase. The flow holds clock to SAE within 0.5 ns, and with 5 mV at the input SAE to DOUT takes at most 3.31 ns, at ss, 1.08 V, 85 C on the extracted amplifier. The read bench raises SAE 0.5 ns after the phase edge, so its read cycle counts both (see Layout and flow); it reads 5 mV inputs only, and no bench of the project times a smaller one. A read nearer its trip resolves later, and one within a fraction of a millivolt of it can miss the sampling edge and be taken as 0 (runs on the extracted rm_sa outside the project's benches), which only moves the marking of a cell that close to +t or -t.

P_TH, N_TH, RANGE and the column select must be steady for at least 200 ns, with the macro in precharge and a row on, before PRE_N rises for a read. A source that has just been switched on needs about 150 ns at ss, 1.08 V, -20 C to pull its cascode gate to VPC, and a column that has just been selected starts with its amplifier nodes far from their level. rm_ctrl therefore reads a column in three passes (p threshold, n threshold, no threshold) and waits 40 cycles in precharge, with the new column, row 0 and the new select, before each pass. After start it first waits 64 cycles for VG to charge its bypass capacitor. An enrolment and read-back of 256 cells takes about 5,000 clock cycles (25 us at 200 MHz): 16 columns of three passes of 16 reads at 4 cycles a read, and a 40-cycle wait before each pass.

## Results

Figures from `signoff run signoff/rhombus_mark.toml` inside `.ci/run` on a clean clone of commit 187e4dc (SIGNOFF OPEN: all 51 rows passed, and the only open item is the planted fault short_replica_strings, which escapes its row and is listed in `signoff/pending`), at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Where a row has a range, the worst value is given. Figures marked outside CI name their own run. The noise row comes from the CI run on a clean clone of commit f0ac674 (SIGNOFF OPEN), where the locked limits hold it at -20, 27 and 85 C at every corner: it misses at 85 C and is listed in `signoff/pending`. That run gave every other row the figure below.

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

The source column says where a figure comes from. "extracted" is the column with rm_sa simulated from its C-only extraction and the other blocks from their SPICE netlists with estimated wire loads. "model" is the real-number model in model/rm_model.sv, whose terms come from decks that the model bench runs on the extracted column at the same corner and sample. "RTL" and "flow" are the controller in Icarus and through the kit's stock OpenROAD flow.

The read-history row is for the no-threshold read, the only one its bench runs. On a thresholded read the previous answer moves the trip further: when SA latches high, the injecting unit's cascode cuts off and its mirror and cascode sources charge up, and the next read starts from there. At ss_cold on the high range, with the path mismatch-free, a run outside the project's benches put the shift beyond the row's 0.25 mV, with the threshold still inside its window. No bench of the project runs a thresholded read after a latched answer, so the project gives no figure for it.

## Threshold over mismatch

The bias blocks' own mismatch moves t for every cell of a column alike. Over 30 fixed-seed samples at tt, 27 C on the extracted column, every device mismatched but the read cell, each threshold relative to the same sample's no-threshold trip (`signoff sim signoff/rhombus_mark.toml threshold --corner tt --at temp=27 --samples 30`, commit 187e4dc, outside CI):

| range | read | mismatch-free | mean | sigma of t | sigma / t | spread |
|---|---|---|---|---|---|---|
| low | p | 9.57 mV | 9.50 mV | 0.211 mV | 2.22 % | 9.11 to 9.95 mV |
| low | n | 9.57 mV | 9.54 mV | 0.253 mV | 2.65 % | 9.08 to 9.99 mV |
| high | p | 19.17 mV | 19.16 mV | 0.347 mV | 1.81 % | 18.43 to 19.79 mV |
| high | n | 19.17 mV | 19.17 mV | 0.422 mV | 2.20 % | 18.39 to 19.89 mV |

The mismatch-free static balance runs from 18.06 mV (ff, 1.32 V, -20 C, extracted) to 21.50 mV (fs, 1.08 V, 85 C, schematic) on the high range and from 9.03 to 10.77 mV on the low range, over the three CI corners at -20, 27 and 85 C and the twelve crossings of `bench/crossings.toml` (balance bench, `signoff sim`, commit 187e4dc). Each extreme times (1 +- 3 sigma/t) of the worse read gives 16.87 to 22.92 mV (high) and 8.31 to 11.63 mV (low), inside 16 to 24 and 7.5 to 12.5 mV.

The split by `make split` (the balance deck on the schematic at tt with mismatch in one group at a time, seeds 1 to 12 a group; `doc/failures.md` has the table): read replica 1.5 %, unit mirrors of rm_sa 1.4 and 1.9 % on the low range and 1.0 and 0.9 % on the high range, VG strings 0.8 %, amplifier and column 0.3 to 0.4 %, PMOS reference 0.2 %; cascodes, steering and shunts cancel against the no-threshold point. The replica is 24 strings of six cell devices beneath one cell side's footer, the VG diode eight strings of eight units, and the reference mirror 141 fingers, which centres the span. The shunts follow the reference's finger current: in a held evaluate with no threshold at tt, 27 C (schematic, mismatch off) they carry 3.07 uA a side against 2.87 uA on the 3 by 3 bias (+7 %), and the diode loads 3.13 against 3.16 uA, while the offset, noise and read rows hold in the CI run on commit 187e4dc. I_rep is 15.8 to 21.5 uA at the five points where it was read (tt, 27 C; ss, 1.08 V at -20 and 85 C; sf and fs, 1.08 V, -20 C).

## The model

The model draws each cell's offset x from N(0, 30 mV), a temperature shift d(T) from N(0, sigma_T(T)), and read noise n from N(0, sigma_n) on every read. With the column's sense offset o(T) and the threshold t, a p read is [x + o + n > t], an n read [x + o + n > -t], and a later read at T is [x + d(T) + o(T) + n > 0]. A marked cell is in error at a read that differs from its value. Enrolment is at 27 C and reads are at -20 and 85 C.

The model bench takes every term from decks of the same corner and sample:

| term | deck |
|---|---|
| t = k I_rep / gm | at 27 C, with SA and SB held at their balance levels: I_rep from the read replica, k I_rep as the current each setting steers into the held node, gm as the read cell's secant transconductance into those nodes over the threshold |
| o(T) | balance point of a held evaluate with no threshold, at -20, 27 and 85 C |
| sigma_n | .noise at the evaluate point, referred through the gain at SAE, the largest of the three temperatures |
| sigma_T(T) | 300 fixed-seed cells with their bitlines held at the column's static level and their gates at VG from the bias, each cell's imbalance at -20 and 85 C against 27 C |

In the run above sigma_T is 0.32 to 0.35 mV at -20 C and 0.51 to 0.55 mV at 85 C, and sigma_n is 0.95 to 1.04 mV, so a marked cell, at least t from its balance, would need a shift of about ten sigma to read back wrong. The largest, 1.04 mV at ss, 1.08 V, 85 C and 1.02 mV at tt, 85 C, lies above 1 mV. The noise row, held at -20, 27 and 85 C, misses at the same two points (1.054 and 1.038 mV on the mismatch-free path, CI run on commit f0ac674), and the case is listed as open.

The model's t is compared with trip searches of the same run relative to their no-threshold trip. Since the amplifier was redrawn with its injection units away from the clocked nets, the trip lies within a few hundredths of a millivolt of the static balance, and the model's DC terms follow it on both ranges (see the results).

![model curves](model_threshold.png)

The marked fraction follows 2Q(t/sigma) at every threshold. With the noise and temperature shifts of the tt sample no marked cell reads back wrong in 5e5 cells at any threshold from 6 mV up, so those points are plotted as 95% upper bounds. With 5 mV of read noise, as in the paper's Table 2, the model follows the numerical integration of the error rate.

## Curves

![threshold against temperature](threshold_temperature.png)

![offset histogram](offset_histogram.png)

![rm_sa layout](rm_sa_layout.png)

The threshold curves, the offset histogram and the model curves come from `python3 bench/datasheet_plots.py --run` on the sign-off folder of the CI run on commit 187e4dc (`make datasheet-plots` does the same on the project's own sign-off folder), which runs the model at 5e5 cells a point with the terms of that run's tt sample 1. The layout plot comes from `make plot`.

## Layout and flow

rm_sa is drawn by `layout/rm_sa.py` from the kit's PCells, with every matched pair in common-centroid form and the SA and SB halves mirror images. The injection units (mirrors, steering switches, cascodes and their gate switches) sit in a region of their own below a substrate tap row, and every clocked net (HEAD, TAIL, LAT, LAT_N, EQ, EQ_N) stays above it, because a clocked net beside a unit's cascode source kicks charge into SA or SB as the latch decides. Every route is written out in the script as tracks and columns of its net. It passes the kit's KLayout DRC and LVS, and signoff's own DRC, LVS and extraction (`signoff run signoff/rm_sa.toml`). rm_ctrl goes through the kit's stock OpenROAD flow (`flow/run_flow.sh`, sg13g2_stdcell) at 200 MHz into a die of 237 by 237 um with 770 cells, and is timed at the slow and fast corners with a 5% derate. The SAE to DOUT loop is constrained with the read bench's worst SAE to DOUT for a 5 mV input, 3.32 ns (3.31 ns at ss, 1.08 V, 85 C): the clock to SAE path gets 0.5 ns and DOUT arrives 3.82 ns after the clock, so a read with 5 mV at its input is captured only once valid. A read nearer its trip can be captured before it resolves (see Timing). The project row read_sae_to_dout holds the read bench to that figure at the CI corners. The flow's own `make lvs` fails as installed and is not run.
