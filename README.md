# rhombus-mark

rhombus-mark is a stable-PUF-marking macro for IHP SG13G2, meant for the identification block of smart-card and RFID chips. A column of 16 five-transistor cells, each a deliberately mismatched pair of sg13_lv NMOS devices, is read through one latch sense amplifier. During enrolment every cell is read twice, once with a PMOS current injected on its A side (the read returns dV > +t) and once on its B side (dV > -t). A cell whose two reads agree has a mismatch larger than t and is marked stable, and only marked cells are used afterwards, so no error-correcting code is needed. The injected current is a fixed fraction of a replica cell's read current, mirrored through a wide-swing cascode, so that t = I_inj / gm of the cell tracks process and supply. RANGE selects t = 10 mV or 20 mV.

```
 IREF ─► rm_bias ─ VG ────────────────────────────────┐ (cell gates)
            └─ VPB, VPC (wide-swing cascode, 3:48 of the replica read current a unit)
                          │
 WL_EN[15:0] ─► rm_wldrv ×16 ─ WL ─► rm_cell ×16 ─ BLA, BLB ─► rm_colsw ─ SA, SB ─► rm_sa ─► DOUT
                                                                                  ▲
 PRE_N SAE CSEL_N P_TH N_TH RANGE ─► rm_sactl ─ gate lines ───────────────────────┘
 rm_ctrl (SystemVerilog): settling wait, enrolment, read-back, mask and value pins to an external NVM
```

The threshold is static. Precharge runs the amplifier in its evaluate configuration with SA and SB shorted, so evaluate starts at its own operating point. The sources are steered by P_TH, N_TH and RANGE for the whole read, and the steering pair sits between each mirror and its cascode, so every cascode stays on SA or SB in every mode and both nodes carry the same capacitance. The row and the column switch stay on through the latch, so the cell current and the injected current leave the latch nodes together at the next precharge. The transient trip then lies within 0.1 mV of the balance point of a held evaluate, and the model can take t from DC quantities.

The amplifier rm_sa is drawn by `layout/rm_sa.py` from the kit's PCells, with every matched pair common-centroid and the SA and SB halves mirror images, and every rm_sa row is simulated on its C-only extraction.

![rm_sa layout](doc/rm_sa_layout.png)

## Results

Figures from `signoff run signoff/rhombus_mark.toml` on this commit's schematics (transistors with junction areas and estimated wire loads), corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Where a row has a range, the worst value is given. Nothing here is extracted yet, and no figure comes from the model, which is not built.

| figure | limit | value | where | source |
|---|---|---|---|---|
| marked cells read back wrong (column, 2 fixed-seed columns) | 0 | 0 | every corner | schematic, d_cosim with rm_ctrl |
| marked cells of 16, high range | 1 to 15 | 7 to 9 | every corner | schematic |
| minority of ones and zeros in read-back | at least 1 | 7 to 8 | every corner | schematic |
| offset sigma, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | 1.81 to 2.03 mV | worst at ss_cold | schematic |
| injected threshold, low range, p and n | 7.5 to 12.5 mV | 9.04 to 10.80 mV | every corner at -20, 27, 85 C | schematic |
| injected threshold, high range, p and n | 16 to 24 mV | 18.07 to 21.47 mV | every corner at -20, 27, 85 C | schematic |
| input-referred noise, estimate from .noise | 1 mV rms | 0.45 to 0.51 mV | worst at ff_hot | schematic |
| read cycle, worse of both answers | 20 ns | 17.3 to 18.7 ns | worst at ss_cold | schematic |
| supply current with IREF, reading at 10 MHz | 100 uA | 27.7 uA | tt | schematic |
| common mode at evaluate against its settled level | 50 mV | 0.35 to 1.76 mV | every corner | schematic |
| transient threshold against the static balance point | at least 95% | 106 to 121% | every corner at -20, 27, 85 C | schematic |
| read replica's drain | at least 0.3 V | 0.315 to 0.671 V | lowest at ss_cold, -20 C | schematic |
| marked-cell error rate, model rows, logic and flow rows | see the specification | not built | | |

The values are those of `signoff run signoff/rhombus_mark.toml` in `.ci/run` on commit 16846e8, on a clean clone. The threshold limits are absolute trip points of a mismatch-free read path, so a systematic offset counts against them. The last three rows are project rows. The transient trip lies 6 to 21% above the static balance point because the read adds a dynamic share, and the bias reference is sized so that the transient trips are centred in their windows.

Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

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

A read takes 20 ns: 5 ns of precharge with the row on, 10 ns of evaluate and 5 ns of latch. The controller samples DOUT on the clock edge that ends the latch phase.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

```
make demo    # draws rm_sa, then one enrolment and read-back of two fixed-seed columns at typical, with their figures
make test    # the project's own tests, the controller's bench, the own rule script and the kit's KLayout LVS on rm_sa, then signoff run on each configuration
```

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`. `make crossings` runs the crossings outside CI and rewrites `doc/crossings.md`.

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

## Run time

`.ci/run` took 978 s on a clean clone with 8 cores, most of it the 90 offset runs (30 samples at each corner) and the 9 threshold runs. One 39.5 ns read transient of the offset bench at ss_cold took 4.2 s on one core, with the kit's models loaded. It was not run on a 2-core machine; scaled by its core-seconds it would take about an hour there.
