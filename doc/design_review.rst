Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan. Every finding was accepted. The table keeps the failing
case, its severity, what was done about it and the test or run that now covers it.
Findings marked *open* are not met or not built yet and stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - Dynamic evaluate from VDD leaves the cascoded injection stack in triode for
       4 to 6 ns, so the high range delivers 11 to 17 mV and moves with capacitance
       and temperature.
     - serious
     - Static evaluate. Equalize runs with the cell on, so SA and SB start at their
       static level and the stack has headroom from the first instant. The dump
       nodes are NMOS diodes near that level.
     - Threshold bench, every corner at -20, 27 and 85 C: the project rows
       ``static_threshold_low`` and ``static_threshold_high`` (the transient trip
       against the static balance) and ``injection_charge`` (103.0 to 110.5% on the
       extraction, CI on commit 38a41ec) replace the former ``injection_share``.
   * - DR-2
     - Two stacked PMOS diodes plus the replica do not fit in 1.08 V, so I_rep collapses
       at ss_cold and VPC leaves the output cascode in triode.
     - serious
     - Wide-swing cascode in ``rm_bias``: one mirror diode for VPB, VPC from its own
       replica branch into a small PMOS diode.
     - Threshold bench prints ``replica_drain_v`` (the replica pair's drain), held by the
       project row ``replica_drain`` (at least 0.3 V) at every corner.
   * - DR-3
     - At ss_cold the latch and loads start near threshold, regeneration takes 6 to 30 ns
       and every cell reads the same.
     - serious
     - Static evaluate at a known common mode. The diode connections open at SAE, so the
       cross-coupled loads regenerate with the NMOS latch.
     - Read bench (``cycle_ns``, ``cm_mv``) and column bench at ss_cold with wcs
       capacitance.
   * - DR-4
     - The threshold budget added linearly reaches 4.6 mV against 4 mV, and its extremes
       lie at ff cold and ss hot, which the corners alone do not visit.
     - serious
     - Threshold rows run every corner at -20, 27 and 85 C. The VG diode is built from
       short devices so that the read current falls with temperature.
     - Threshold rows with their temperature list.
   * - DR-5
     - If a run stops early, the last 16 decisions are enrolment reads and every column
       row passes without any read-back.
     - serious
     - ``rm_ctrl`` raises DONE. The column bench's record parser gives figures only after
       DONE with exactly 32 enrolment and 16 read-back decisions, and takes errors and
       minority from read-back alone.
     - ``tests/test_column_record.py`` with ``tests/cases/column_record_early.txt``, a real
       record stopped one read early, which gives no value.
   * - DR-6
     - VG charges from 0 at power-up, so the first cells are enrolled at half the
       threshold, and no bench starting from an operating point sees it.
     - serious
     - ``rm_ctrl`` waits 64 cycles (320 ns) after start. In a power-up run made while
       sizing (not kept as a bench) the bypass settled within 0.1 mV in 136 ns at tt, with
       C of 0.38 pF and tau of 16 ns. The column bench ramps VDD from 0.
     - Column bench from power-up. The logic bench checks that no SAE comes before the
       count ends.
   * - DR-6b
     - Found while building the amplifier. With no word line during the settling wait the
       nodes rise to about 1.1 V, so the first read starts evaluate 0.3 V above the static
       level and its trip moves by about 9%.
     - moderate
     - ``rm_ctrl`` enables row 0, the column and the p threshold for the last 40 cycles
       of the wait, as it does before every pass.
     - ``first_read_common_mode`` row: 7.77 to 17.10 mV against 50 mV, CI on commit
       052d491. The logic bench checks that only row 0 is on in the waits.
   * - DR-7
     - ``cycle_ns`` reads 0.2 ns when the timed answer equals DOUT's precharge level, so a
       stalled latch looks like a correct 0.
     - serious
     - DOUT and DOUTB both sit at 0 until the latch resolves. The read bench times a 1 on
       DOUT and a 0 on DOUTB, adds the 0.5 ns sampling margin, takes the worse, and
       prints nothing if an output is already high at SAE or the wrong one rises.
     - Read bench, every corner.
   * - DR-8
     - Comparing the model's t with absolute trips puts the sample's offset into a 1 mV
       comparison.
     - serious
     - The model compares with trips relative to the no-threshold trip of the same run,
       and takes I_rep, k and gm from DC decks of the same sample at 27 C.
     - ``model_threshold_low``: 0.21 to 0.82 mV. ``model_threshold_high``: 0.63 to
       1.99 mV, *open*, because the trip lies 5 to 9% above every DC threshold (EX-6,
       MC-1). CI on commit 052d491.
   * - DR-9
     - Threshold rows on relative trips cannot see a systematic offset.
     - moderate
     - Threshold figures are absolute trips of a mismatch-free run.
     - Threshold rows.
   * - DR-10
     - Select devices refer 0.6 to 1.1 mV into the offset, and the latch share depends on
       a gain A of 4 or more.
     - moderate
     - The offset bench reads a cell with mm = 0 on all five devices, and prints the
       held first stage's gain from its balance sweep. The noise bench and the model
       bench print the gain at the decision.
     - Offset rows; ``offset.gain``; ``noise.decision_gain``.
   * - DR-11
     - The model enrols at the corner's temperature and reads optimistic error rates.
     - moderate
     - The model bench runs its threshold and trip decks at 27 C for enrolment, and its
       offset, noise and temperature-shift decks at -20 and 85 C for the reads, at the
       corner's process and supply.
     - Model rows: error rate 0 (no error in about 2e6 marked cells read at each
       temperature, 95% bound at most 1.6e-6), marked fraction 0.457 to 0.563 on the
       high range. CI on commit 052d491.
   * - DR-12
     - ``model_check`` at 1e6 cells scatters by 9% on the high range, and the paper's
       equation 4 as printed integrates to -0.50.
     - moderate
     - Point estimates, 4e6 cells on the high range, the corrected integrand tested
       against the paper's Table 2.
     - ``model_marked_fraction`` 1.11% and ``model_error_rate`` 1.44% (986 errors on
       the high range, 12753 on the low), CI on commit 052d491;
       ``tests/test_model.py`` reproduces Table 2 and catches a wrong sign, a doubled
       sigma and a dropped alpha.
   * - DR-13
     - The run budget left out about 500 transients of the searches.
     - moderate
     - Budget in core-seconds, ten-step searches, one transient timed at ss_cold.
     - CI wall time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - Random mismatch of the bias replica moves the threshold by about 2.8 mV sigma, and
       no threshold row carries mismatch.
     - serious
     - The VG diode and the read replica are 3 by 3 series-parallel arrays of unit
       devices. A bias-only run of 20 seeds at tt, made while sizing with the 45-finger
       reference and not kept as a bench, gave a high-range threshold sigma of 4%,
       against 15% with single devices.
     - ``threshold_mismatch_*`` rows, 3 fixed-seed samples a corner with mismatch in
       every device but the read cell: 9.05 to 11.97 mV (low) and 18.64 to 23.42 mV
       (high), CI on commit 052d491.
   * - 2
     - Resetting between bisection steps redraws the mismatch, so the offset search
       reports a low sigma.
     - serious, if true
     - Does not hold here. With ``.option seed`` set, as every sign-off run has it, a
       device current was the same after ``alterparam`` and ``reset`` as before. The
       trip search steps dV with ``alter`` on its sources and never resets.
     - ``bench/trip_search.inc``; the one-off check is not kept as a test.
   * - 3
     - A PMOS column switch has too little Vsg at ss_cold.
     - serious
     - ``rm_colsw`` is an NMOS pair driven by SEL to VDD. It sits in saturation at the read
       current, with the bitlines near 0.38 V at ss_cold. The equalize device is a
       transmission gate, so it conducts at both ends of the common-mode range.
     - Column and read benches at ss_cold.
   * - 4
     - No bench measures the cell temperature shift that sets the error rate.
     - serious
     - ``bench/temperature_shift.py``: 300 fixed-seed cells of each sample, bitlines
       held at the column's static level and gates at the bias's VG, each cell's
       imbalance at -20 and 85 C against 27 C.
     - Model bench: sigma_T 0.31 to 0.35 mV at -20 C and 0.50 to 0.55 mV at 85 C (CI
       on commit 052d491); ``tests/test_model_bench.py`` feeds the deck cells with a
       known shift.
   * - 5
     - The SAE to DOUT loop has no budget for the controller's own delays, so the routed
       controller may sample DOUT early.
     - serious
     - ``flow/constraint.sdc`` gives the clock to SAE path 0.7 ns and DOUT an input
       delay of 0.7 ns plus the read bench's worst SAE to DOUT delay, 3.72 ns at
       ss_cold, so DOUT is captured only once valid.
     - ``flow_setup`` 0.234 ns (at the slow corner, on the DOUT input), ``flow_hold``
       0.109 ns, ``flow_violations`` 0; CI on commit 052d491.
   * - 6
     - The noise estimate integrates only to 1/(2 T_eval) for a settled static stage and
       reads 1.5 times low.
     - serious
     - The noise bench integrates the output noise of SA-SB over its whole band and
       divides by the DC gain from dV, keeping the 1 Hz lower limit and the estimate label.
     - Noise bench; ``tests/test_ngspice_measures.py`` checks the integration on kT/C.

Review of the first circuit
---------------------------

The landed column was read at the level of its netlists, benches and waveforms, and
one reviewer read the plan and the netlists for what remained. The figures below
come from ``signoff run signoff/rhombus_mark.toml`` and ``signoff run
signoff/rm_sa.toml`` in CI on the commit that the README names, with rm_sa
extracted where the README says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - FR-1
     - The transient trip lay 6 to 21% above the static balance point, which was
       itself swept with vga alone, so the threshold rested on settling and steering
       charge.
     - serious
     - Precharge now runs the evaluate configuration (shunts on, precharge diodes
       removed), so the first stage starts from its own operating point. The sources
       are steered by P_TH, N_TH and RANGE for the whole read, the row and the column
       switch stay on through the latch, and the steering pair sits between mirror
       and cascode so that SA and SB carry the same capacitance in every mode. The
       balance is searched with +dV/2 and -dV/2 in a held evaluate. Four attempts are
       recorded in ``doc/failures.md``.
     - Project rows ``static_threshold_low`` (at most 0.5 mV) and
       ``static_threshold_high`` (at most 1 mV), threshold bench at every corner at
       -20, 27 and 85 C; ``tests/test_ngspice_measures.py`` checks the balance search.
       *Open* on the extraction (CI on commit 38a41ec): 0.20 to 0.74 mV and 0.53 to
       1.93 mV, missed at ss_cold only; met within 0.129 mV at every crossing on the
       schematic. Three attempts recorded; ``signoff/pending``.
   * - FR-2
     - ``read_common_mode`` compared the ends of successive precharges, and the
       evaluate level sat 65 to 95 mV below them. ``injection_share`` could not see a
       source that delivered 80%.
     - serious
     - Precharge and evaluate share one load configuration, so precharge ends at the
       evaluate level. The read bench compares the common mode 0.3 ns after PRE_N
       rises with a held evaluate at the same input. The threshold bench integrates
       the current of the two high-range cascodes of each side over evaluate and
       divides it by their held-evaluate current times 10 ns.
     - Project rows ``read_common_mode`` (at most 50 mV) and ``injection_charge`` (at
       least 95%). CI on commit 38a41ec, extraction: ``injection_charge`` 103.0 to
       110.5%; ``read_common_mode`` 3.1 to 39.2 mV once the PMOS equalizer was
       widened (EX-6). The crossings are in ``doc/crossings.md``.
   * - FR-3
     - The latch pulled the losing bitline to 6 mV, and 5 ns of precharge left
       3.7 mV between SA and SB at ss_cold, so the previous decision leaked into the
       next read.
     - serious
     - A dumped unit's cascode gate goes to VDD, so the latch swing no longer charges
       its source node, and the equalizer is 4 um wide. The history bench's first
       scratch run at ss_cold gave 1.41 mV before these changes.
     - Project row ``read_history`` (at most 0.25 mV), history bench at every corner:
       0 to 0.16 mV on the extraction (CI on commit 38a41ec). *Open* at the
       crossing ss, 1.08 V, -20 C with bcs passives, 0.783 mV on the schematic
       (``doc/crossings.md``, commit 38a41ec); ``signoff/pending``.
   * - FR-4
     - No threshold row carried mismatch in the bias replicas, mirrors and steering
       devices.
     - serious
     - Trips relative to the same sample's no-threshold trip, every device mismatched
       but the read cell. Three samples at each corner's own temperature fit the
       run budget. In scratch runs of the threshold bench on the schematic, five
       samples a corner spread the high-range trip with a sigma of 1.5 to 1.8 mV. Arithmetic on the kit's
       mismatch figures puts most of that on the 3 by 3 replica arrays, which is not
       yet split out by a run.
     - Project rows ``threshold_mismatch_low_p``, ``_low_n``, ``_high_p`` and
       ``_high_n``. CI on commit 38a41ec, extraction: low range 9.05 to 11.97 mV,
       high range 18.64 to 23.42 mV, every sample inside its window once the
       reference was centred on the extracted range (EX-7).
   * - FR-5
     - The CI budget did not close with 39.5 ns trip transients.
     - serious
     - Each bisection step is decided on the sign of SA-SB 2.5 ns into the latch
       (17.5 ns transients). A read still balanced by then gets 3 ns more, and if it
       is still balanced the search ends there. The read bench alone times the latch.
     - CI wall time in the README: 1302 s on 8 cores on a clean clone of commit
       b9487c2, after the column's clock became a digital source, operating points
       went straight to gmin stepping and balance searches became DC sweeps (1427 to
       1871 s in six runs up to commit 865ad8d before); ``tests/test_ngspice_measures.py``.
   * - FR-6
     - The defect flag is blind to a dead injection or a stuck DOUT.
     - serious
     - rm_ctrl raises DEFECT when fewer cells are marked than pass_min, more than
       pass_max, or every marked value is the same.
     - ``logic_bench``: 0 failures over seven enrolments of 256 model cells, with
       pass_min and pass_max set to the count and one either side, and planted
       all-ones, all-zeros and one-different columns; the fault ``defect_off_by_one``
       gives 10. CI on commit 052d491.
   * - FR-7
     - No check told a common-centroid layout from a broken one.
     - serious
     - ``layout/rules.py`` measures the centroids of the A and B gate areas of every
       matched group that the drawing script lists. The slipped interleave is a
       planted fault.
     - ``make rules`` in ``make test``; ``tests/test_rules.py``; the fault
       ``slipped_interleave``.
   * - FR-8
     - The noise was referred through the DC gain, about 1.3 times low.
     - moderate
     - The noise bench measures the gain at the decision instant from two reads half
       a millivolt either side of balance and refers the output noise through it.
     - Noise row: 0.70 to 0.91 mV on the extraction (CI on commit 38a41ec), and at
       most 0.901 mV at the crossings on the schematic (commit 38a41ec).
   * - FR-9
     - The worst read cycle sits at the crossing ss, 1.08 V, 85 C, and the SAE to
       DOUT delay had no figure.
     - moderate
     - The read bench prints ``sae_to_dout_ns``, and ``doc/crossings.md`` holds the
       crossing.
     - Read row: 17.54 to 19.22 ns on the extraction, SAE to DOUT 2.04 to 3.72 ns (CI
       on commit 38a41ec); 18.84 ns at ss, 1.08 V, 85 C on the schematic (``make
       crossings``, commit 38a41ec).
   * - FR-10
     - The offset row had 19% margin, before extraction.
     - moderate
     - The shunts now carry about half of the read current and the loads are 2.2 um
       long. Three attempts are recorded in ``doc/failures.md``.
     - Offset rows on the extraction: 1.20 to 1.33 mV (CI on commit 38a41ec), so the
       1.5 mV stretch row is met at every corner. Before the PMOS equalizer was
       widened the extraction gave 1.46 to 1.68 mV (CI on commit 9f9fc63).

Found on the drawn amplifier
----------------------------

These cases came up when rm_sa was drawn and its extraction simulated. The
failure notes give the figures of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - EX-1
     - The first drawing put 49.6 fF of wiring on SA and SB and the amplifier decided
       in 4.54 ns at ss_cold against 4.5 ns.
     - serious
     - Routing rebuilt around SA and SB, PMOS latch, head, tail and output chain
       enlarged.
     - ``sae_to_dout`` row of ``signoff/rm_sa.toml``; read row.
   * - EX-2
     - Switching nets coupled unequally into SA and SB (up to 0.38 fF), which gave a
       systematic dynamic offset near 1 mV and static differences of 1 to 2.9 mV.
     - serious
     - Supply shields on both sides of the SA and SB tracks and mirrored stub ends,
       every coupling pair within 0.009 fF in the extraction.
     - ``static_threshold_low`` and ``static_threshold_high`` on the extraction.
   * - EX-3
     - Device probes on rm_sa do not exist in its extraction, because the devices
       are renumbered.
     - moderate
     - The injected charge is measured on the read cell, which stays a schematic
       block.
     - ``injection_charge`` row.
   * - EX-4
     - On the extraction the column marked 16 of 16 cells in five of six runs, and the
       sf, 1.08 V, -20 C crossing read back 2 marked cells wrong on the schematic. The
       controller switched the threshold select between the two reads of a cell, and a
       unit switched on takes about 150 ns at ss, 1.08 V, -20 C to pull its cascode gate
       down to VPC through its 0.3 um NMOS switch.
     - serious
     - rm_ctrl reads all cells with the p threshold, then all with the n threshold, and
       holds each new select in precharge for 40 cycles (200 ns) before the first read.
       Wider gate switches and a stronger VPC branch were tried and were not enough
       (failure notes).
     - ``column_marked`` and ``column`` rows at every corner: 5 to 9 marked, none read
       back wrong (CI on commit 38a41ec); the controller bench checks the 40-cycle
       steady select before every evaluate.
   * - EX-5
     - Three of 90 offset searches on the extraction found their trip outside the
       3.2 mV bracket about the static balance, so the offset row gave no value.
     - moderate
     - The offset and no-threshold searches bracket 6.4 mV either side, eight steps.
     - ``offset_sigma`` row: a value from each of the 90 searches, 1.20 to 1.33 mV (CI
       on commit 38a41ec).
   * - EX-6
     - On the extraction the common mode at the start of evaluate lay 66 mV from its
       held level at ff_hot (CI on commit 9f9fc63), and the transient trip lies
       1.93 mV above the static balance on the high range at ss_cold.
     - serious
     - Common mode: the 4 um NMOS equalizer dropped the common mode by 19 mV as it
       turned off; the PMOS equalizer is now 10 um, which cancels that charge, and
       the row gives 3.1 to 39.2 mV (CI on commit 38a41ec). Static threshold:
       three attempts on the latch failed (failure notes), and the redraw of RV-1
       closed it.
     - ``read_common_mode`` (5.5 to 42.1 mV), ``static_threshold_low`` and
       ``static_threshold_high`` rows (CI on commit 4aeb0af).
   * - EX-7
     - The mismatch samples at ss_cold put the high range at 24.75 mV and then the
       low range at 12.52 mV, above their windows, since the reference had been
       centred on the schematic, which lacks the extraction's dynamic share.
     - serious
     - The reference went from 48 to 51 fingers, which centres the extracted range.
     - ``threshold_mismatch_*`` rows: 9.05 to 11.97 and 18.64 to 23.42 mV;
       ``threshold_*`` rows: 8.65 to 10.99 and 17.45 to 22.41 mV (CI on commit
       38a41ec).

Found in the model and the controller
-------------------------------------

These cases came up when the model bench, the 16 by 16 controller and the flow were
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - MC-1
     - The model's threshold from DC terms lies 1.0 mV (tt) to 2.0 mV (ss_cold) below
       the extracted high-range trip, against 1 mV.
     - serious
     - The static balance of a held evaluate, the best a DC threshold can reach, missed
       the trip by as much (EX-6), after three attempts on the model. Closed by the redraw
       (RV-1), which made the trip static.
     - ``model_threshold_high``: 0.02 to 0.40 mV (CI on commit 4aeb0af).
   * - MC-2
     - The model's noise deck at ss, 1.08 V, 85 C, a point no noise row visits, reads
       1.01 to 1.02 mV at the decision on the extraction, against 1 mV.
     - moderate
     - *open*, no attempt yet. The model takes the largest noise of its three
       temperatures for every read.
     - ``model.noise_mv`` in the model bench; the noise row at 85 C, 1.054 mV there
       (CI on commit f0ac674); ``signoff/pending`` (rhombus_mark:spec:noise).
   * - MC-3
     - A controller whose power-up warm-up is one cycle short passes the logic bench,
       because the bench counts the row-0 precharge cycles with the read's own.
     - moderate
     - *open*. The 40-cycle waits between passes are checked exactly.
     - Found with an RTL mutant outside CI; not in the bench yet.
   * - MC-4
     - The planted circuit fault that must move a model figure: a replica with strings
       of two cell devices instead of three.
     - serious
     - I_rep and every threshold rise, and the model reads them from its DC terms.
     - The fault ``short_replica_strings`` is caught by ``marked_high`` (0.317 to 0.395
       against 0.40), CI on commit 052d491.


Review of the drawn amplifier and the model
-------------------------------------------

The landed macro was read as at a design review: the amplifier's schematic and its
extraction, the benches, the pending list and a clean-clone CI run. The threshold
deck of the CI run folder at ss_cold, -20 C, was rerun with groups of extracted
capacitors deleted, and the threshold, read and column benches were run at nine
crossings on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - RV-1
     - On the first drawing the transient trip at ss_cold, -20 C, lay 1.93 mV (high
       range) and 0.74 mV (low range) from the static balance, against 0.035 and
       0.012 mV with the 42 couplings between the clocked nets and the injection
       units' inner nets deleted. HEAD kicked the cascode sources at SAE.
     - serious
     - rm_sa redrawn with the injection units in a region of their own, below a
       substrate tap row, and every clocked net above it. The couplings between the
       two groups went from 13.9 fF to 0.001 fF, HEAD to the cascode sources
       from 6.6 fF to 0.000 fF, and the A to B cascode gates from 92.1 fF to
       1.50 fF (``make extraction``).
     - ``static_threshold_low`` (0.012 to 0.059 mV) and ``static_threshold_high``
       (0.012 to 0.082 mV) at every corner and temperature, ``model_threshold_high``
       (0.02 to 0.40 mV), CI on commit 4aeb0af.
   * - RV-1a
     - On the new drawing the read history at ss_cold was 1.96 mV against 0.25 mV. A
       latched 1 left XA high, and XPOA passed that charge into SB in the next read.
       USA and USB ran on adjacent tracks (10.9 fF) with unequal neighbours.
     - serious
     - XRA and XRB clear XA and XB in precharge. USA and USB have a VDD track between
       them where they cross the axis, and the order of the shunt channel's tracks was
       chosen so that the two sides' residues cancel (1.96, 0.51, 0.39, 0.35, then
       0.078 mV at ss_cold).
     - ``read_history``: 0.039 to 0.117 mV, worst at tt (CI on commit 17ab47f).
   * - RV-1b
     - The new drawing decided 0.6 ns later (4.58 ns at ss, 1.08 V, 85 C), from the SA
       to SB coupling and the output nodes' wiring.
     - serious
     - PMOS latch pair 6/0.3 um instead of 4/0.5 um. The offset's stretch row was
       missed after it (1.92 to 2.02 mV), but a 4/0.5 um pair on the same run
       folders gives the same sigma (OS-1).
     - ``read_sae_to_dout`` 1.57 to 3.02 ns and ``read_cycle`` 17.57 to 19.02 ns (CI on
       commit 4aeb0af); 3.27 ns at ss, 1.08 V, 85 C (``signoff sim`` on 972648c).
   * - RV-2
     - The comment above the balance rows said that the trips stay within 0.1 mV of
       the balance points, which was false on the extraction.
     - moderate
     - The comment now says what the rows hold.
     - Reading of ``signoff/rhombus_mark.toml``.
   * - RV-3
     - The port tables gave P_TH, N_TH as one column, which read backwards against
       rm_sactl.
     - moderate
     - One row a pin. P_TH = 1 with N_TH = 0 selects the p threshold, as rm_sactl
       decodes it.
     - Reading of the README and the datasheet against ``cells/rm_sactl.spice``.
   * - RV-4
     - The rm_colsw comment said that its devices sit in saturation. They are in
       triode (0.10 to 0.11 V across them).
     - moderate
     - The comment says what the switch does. No change to the circuit, since the
       threshold is static with it on the schematic and on the new drawing.
     - Reading; ``read_history`` and the threshold rows.
   * - RV-5
     - signoff's spec/table.md and spec/values.csv label every row "schematic" while
       the run folders simulate the extraction of rm_sa.
     - moderate, tool
     - A pending row whose reason starts with 'tool:'. ``layout/extraction.py --runs``
       checks that every run folder's cells.spice holds the extraction.
     - ``make extraction`` in CI on commit 17ab47f: 139 run folders on the extraction
       and 3 that simulate no block.
   * - RV-6
     - The crossings have been run on the schematics only, and the read history at
       ss, 1.08 V, -20 C, bcs, and the noise at ss, 1.08 V, 85 C have no attempt.
     - serious
     - *open*. The crossings are to be run again on the extraction.
     - ``signoff/pending`` (crossings_extracted, crossings_history, rhombus_mark:spec:noise).
   * - RV-7
     - A controller whose power-up warm-up is one cycle short passes tb_rm_ctrl.
     - moderate
     - *open*, the same case as MC-3.
     - ``signoff/pending`` (logic_warmup).
   * - RV-8
     - The high-range threshold spreads about 1.9 mV sigma over the bias blocks'
       mismatch, mostly from the replica and the VG strings, and fixed-seed samples
       leave their windows at ss and ff, 1.08 V, 85 C on the extraction.
     - serious
     - The read replica is 24 strings of six cell devices beneath one cell side's
       footer, the VG diode eight strings of eight units, and the reference 141
       fingers. Over 30 samples at tt on the extraction the sigma of t is 0.211
       and 0.253 mV (low) and 0.347 and 0.422 mV (high), against 0.54 and 0.98 mV.
     - 30-sample threshold run at tt, 27 C on the extraction (``signoff sim``,
       commit 187e4dc, outside CI); ``threshold_mismatch_*`` rows at the extremes:
       8.55 to 10.62 mV (low) and 17.39 to 21.52 mV (high) (CI on commit 187e4dc).
   * - RV-9
     - layout/rm_sa.py (1027 lines) routed every net with its own channel router.
     - serious
     - The script (719 lines) places the pieces by slot as before and lists
       each net's Metal2 tracks and Metal3 columns as data. Stubs drop straight to
       their net's track. It stops on two nets on one track, a stub from below
       meeting one from above, or A and B routes that are no mirror images.
     - Reading of ``layout/rm_sa.py``; ``signoff run signoff/rm_sa.toml`` SIGNOFF PASS.

Review of the repair plan
-------------------------

One reviewer read the plan for the redraw and the bias work against the
specification, the netlists, the benches and the flow's constraints, by arithmetic on
the recorded figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R8-1
     - Once static, the mismatch-free high range is the static balance (16.95 to
       20.82 mV), which leaves too little room for a 3-sigma spread of t.
     - serious
     - The replica's footer of one cell side carries 2.9 times its current, so
       I_rep follows the cell's supply dependence and the mismatch-free static
       balance spans 18.06 to 21.50 mV (high) and 9.03 to 10.77 mV (low) over the
       CI corners at three temperatures and the twelve crossings, a ratio of 1.19
       against 1.29 with long strings. Each extreme times (1 +- 3 sigma/t) of the
       worse read: 16.87 to 22.92 mV and 8.31 to 11.63 mV.
     - Balance bench over the CI corners and the crossings (``signoff sim``,
       commit 187e4dc); ``balance_*`` rows 9.03 to 10.61 and 18.06 to 21.20 mV (CI on commit 187e4dc).
   * - R8-2
     - A larger read replica alone can't reach that sigma. The VG strings and the
       unit mirrors weigh as much.
     - serious
     - Split measured with ten or more samples a group before and after: replica
       4.2 to 1.5 %, VG strings 2.1 to 0.8 %, unit mirrors unchanged at 0.9 to
       1.9 %, now the largest share of the low range. The unit mirrors of the drawn
       rm_sa are not enlarged: the sigma of t meets 0.48 and 0.38 mV with them.
     - ``make split`` (seeds 1 to 12 a group, schematic, tt), table in
       ``doc/failures.md``.
   * - R8-3
     - The threshold mismatch rows run at each corner's own temperature, mid-window.
     - serious
     - The nine runs sit at tt, 27 C, at ss, 1.08 V, 85 C and at ff, 1.32 V,
       -20 C, three samples each, held to the windows.
     - ``threshold_mismatch_*_tt``, ``_ss_hot`` and ``_ff_cold`` rows: 8.55 to 10.62 mV (low) and 17.39 to 21.52 mV (high) (CI on
       commit 187e4dc).
   * - R8-4
     - The flow's constraint took SAE to DOUT at ss_cold (3.72 ns) after a 0.7 ns
       allowance for clock to SAE. At ss, 1.08 V, 85 C on the extraction SAE to DOUT
       was 4.19 ns, and the read bench raised SAE exactly at the phase edge.
     - serious
     - rm_sactl's LAT and LAT_N drivers are stronger, the clock to SAE budget is
       0.5 ns (the flow's own arrival is 0.43 ns at its slow corner), and the
       read bench raises SAE 0.5 ns after the phase edge. The constraint takes SAE
       to DOUT from the read bench at ss, 1.08 V, 85 C, 3.31 ns, so 0.5 + 3.31 +
       0.5 ns fit in the 5 ns phase.
     - ``read_cycle`` 17.57 to 19.02 ns and the flow's setup slack 0.070 ns (CI on commit
       4aeb0af); the read bench at ss, 1.08 V, 85 C outside CI.
   * - R8-5
     - The planted fault short_replica_strings no longer applies once the replica
       grows, and one shorted device of N moves t by N/(N-1) only.
     - serious
     - The fault shortens every replica string to four devices of six, two thirds.
       Beneath the footer that raises I_rep 1.30 times, not 1.5, and marked_high
       stays at 0.410 to 0.423, so the fault escapes that row and stands as a
       listed miss. The same patch, as ``short_replica_strings_window``, fails
       ``balance_high_p`` (26.29 mV at ss_cold, 85 C).
     - The fault check in CI: ``short_replica_strings`` escapes with marked_high 0.410 to 0.423,
       ``short_replica_strings_window`` caught at 26.29 mV (CI on commit 187e4dc); ``signoff/pending``
       (rhombus_mark:faults:short_replica_strings).

Review of the CI time and the offset's stretch row
--------------------------------------------------

Both cases were measured on copies of run folders and by side-by-side runs of the two
drawings; the figures name those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - OS-1
     - The offset sigma's 1.5 mV stretch row, met on the first drawing (1.20 to
       1.33 mV), read 1.92 to 2.02 mV on the redrawn rm_sa (CI on commit 4aeb0af)
       and 1.64 to 1.86 mV on 972648c.
     - minor (stretch row, gates nothing)
     - *open*. Cause found: the row is judged on 30 fixed seeds, and over 90 seeds
       at tt the redrawn amplifier gives 1.52 mV and the first drawing 1.55 mV, so
       both sit at the limit and the first drawing's 1.20 mV was its draw. Trials
       on copies of the tt run folders: the first rm_sactl drivers 1.55 mV (from
       1.64, seeds 1 to 30), latch pairs of twice the area 1.43 mV over 90 seeds,
       no wire capacitance 1.46 mV, a 4/0.5 um PMOS pair 1.63 mV. The trip's share
       beyond the static balance (1.43 mV) is not the latch pairs'.
     - ``offset_sigma_stretch``: 1.64 to 1.86 mV (CI on commit 17ab47f), 1.84 to
       2.10 mV on commit 187e4dc, whose larger bias gives every seed a new draw of
       the amplifier; ``signoff/pending`` (offset_stretch).
   * - CT-1
     - .ci/run took 2995 s on a clean clone of commit 4aeb0af and 3284 s at the
       landing of e0658b5, against 1800 s.
     - moderate
     - *open*. Cause found: the first drawing's benches (commit 5266534) cost what
       the redrawn one's do, side by side (offset 39.9 and 41.9 s, threshold 226 and
       230 s a run), and 1.8 times what the same offset runs cost in the CI run on
       commit 052d491, so the host is slower. Nodesets for the operating point
       (4 iterations for 524, but up to 778 with a threshold selected) and optran
       (no gain) were dropped; the threshold searches bracketed at 0.75 mV landed
       (206 to 173 s a threshold run at tt, 27 C).
     - CI on a clean clone of commit 17ab47f: 2669 s, spec check 2191 s (2444 s on
       4aeb0af); on commit 187e4dc, with 208 bias devices where there were 18,
       3278 s, spec check 2710 s; ``signoff/pending`` (ci_budget).

Review of the redrawn amplifier and the larger bias
---------------------------------------------------

Only the finding that the locked limits have already taken up stands here so far;
the others of that review come with the work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - RB-1
     - The noise row ran at each corner's own temperature only, while the model's
       noise deck read 1.04 mV at ss, 1.08 V, 85 C and 1.02 mV at tt, 85 C (CI on
       commit 187e4dc).
     - serious
     - The locked limits hold the noise row at -20, 27 and 85 C at every corner.
       *open*: the row misses at 85 C, and no attempt is recorded yet.
     - ``noise``: 0.66 to 1.054 mV; 1.054 mV at ss, 1.08 V, 85 C and 1.038 mV at tt,
       85 C (CI on commit f0ac674); ``signoff/pending`` (rhombus_mark:spec:noise).

Review of the datasheet's conditions
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DS-1
     - Timing, read-history and supply-current statements named no input, threshold
       or row drive.
     - minor
     - Each now names 5 mV, the no-threshold read or the bench's row drive.
     - None; read from the decks. No bench covers the wider conditions.
