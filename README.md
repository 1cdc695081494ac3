# rhombus-mark

rhombus-mark is a stable-PUF-marking macro for IHP SG13G2, meant for the identification block of smart-card and RFID chips. A column of 16 five-transistor cells, each a deliberately mismatched pair of sg13_lv NMOS devices, is read through one latch sense amplifier. During enrolment every cell is read twice, once with a PMOS current injected on its A side (the read returns dV > +t) and once on its B side (dV > -t). A cell whose two reads agree has a mismatch larger than t and is marked stable, and only marked cells are used afterwards, so no error-correcting code is needed. The injected current is a fixed fraction of a replica cell's read current, mirrored through a wide-swing cascode, so that t = I_inj / gm of the cell tracks process and supply. RANGE selects t = 10 mV or 20 mV.

```
 IREF ─► rm_bias ─ VG ────────────────────────────────┐ (cell gates)
            └─ VPB, VPC (wide-swing cascode, 1:15 of the replica read current a unit)
                          │
 WL_EN[15:0] ─► rm_wldrv ×16 ─ WL ─► rm_cell ×16 ─ BLA, BLB ─► rm_colsw ─ SA, SB ─► rm_sa ─► DOUT
                                                                                  ▲
 PRE_N SAE CSEL_N P_TH N_TH RANGE ─► rm_sactl ─ gate lines ───────────────────────┘
 rm_ctrl (SystemVerilog): settling wait, enrolment, read-back, mask and value pins to an external NVM
```

## Results

Figures from `signoff run signoff/rhombus_mark.toml` on this commit's schematics (transistors with junction areas and estimated wire loads), corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Where a row has a range, the worst value is given. Nothing here is extracted yet, and no figure comes from the model, which is not built.

RESULTS_TABLE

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
make demo    # one enrolment and read-back of two fixed-seed columns at typical, with their figures
make test    # the project's own tests, the controller's bench, then signoff run on each configuration
```

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim plug-in for Icarus, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every row of the specification on the project's own benches, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and rm_column.spice, which joins them with estimated wire loads |
| bench/ | ngspice decks of the benches, their shared includes, the column's d_cosim wrapper and its record parser |
| logic/ | rm_ctrl and its self-checking Icarus bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases |

## Run time

RUNTIME_NOTE
