Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the
requirements and the plan. Every finding was accepted. The table keeps the failing
case, its severity, what was done about it and the test or run that now covers it.
Findings marked *open* are not built yet and stand in ``signoff/pending``.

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
     - Threshold bench, every corner at -20, 27 and 85 C. It also prints
       ``inj_share_pct``, the transient trip against the static balance point, held by
       the project row ``injection_share`` (at least 95%).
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
     - ``rm_ctrl`` enables row 0 for the last 8 cycles of the wait.
     - Logic bench checks that only row 0 is on, and only then. The common mode of the
       first read is not measured by a bench yet.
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
     - The model compares with trips relative to the no-threshold trip of the same run.
     - *open*: the model is not built.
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
       preamplifier gain at the end of evaluate.
     - Offset rows; ``offset.gain``.
   * - DR-11
     - The model enrols at the corner's temperature and reads optimistic error rates.
     - moderate
     - The model runs its decks at 27 C for enrolment and at -20 and 85 C for reads.
     - *open*: the model is not built.
   * - DR-12
     - ``model_check`` at 1e6 cells scatters by 9% on the high range, and the paper's
       equation 4 as printed integrates to -0.50.
     - moderate
     - Point estimates, 4e6 cells on the high range, the corrected integrand tested
       against the paper's Table 2.
     - *open*: the model is not built.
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
     - *open*: a threshold run with fixed-seed mismatch in the bias and injection
       sources is not in CI yet.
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
     - A DC deck of a few hundred fixed-seed cells at -20, 27 and 85 C will give sigma_T.
     - *open*: part of the model, not built.
   * - 5
     - The SAE to DOUT loop has no budget for the controller's own delays, so the routed
       controller may sample DOUT early.
     - serious
     - The flow will constrain SAE and DOUT with the read bench's SAE-to-DOUT delay.
     - *open*: the flow is not built.
   * - 6
     - The noise estimate integrates only to 1/(2 T_eval) for a settled static stage and
       reads 1.5 times low.
     - serious
     - The noise bench integrates the output noise of SA-SB over its whole band and
       divides by the DC gain from dV, keeping the 1 Hz lower limit and the estimate label.
     - Noise bench; ``tests/test_ngspice_measures.py`` checks the integration on kT/C.
