# Design failures

Each entry is a failure met while building the column, with its cause and the fix.

## Threshold near 75 mV with a 10-finger reference
The first bias mirrored the replica current 10:3 into each injection unit. At a read current of 5 to 7 uA the cell device sits in moderate inversion with I/gm of 128 to 154 mV, so k = 0.6 gave about 75 mV instead of 20 mV. The reference now has 45 mirror and 45 cascode fingers against 3 + 3 in a unit, so two units give k = 0.133 and 19.9 mV at tt.

## Threshold spread of 15% from the replicas
With a single cell-size device in the VG diode and in the read replica, their own mismatch moved the threshold by 15% sigma over 20 seeds. Both are now 3 by 3 series-parallel arrays of unit devices, which brings it to 4%.

## Unresolved reads at the trip point
The first offset runs at tt failed in 27 of 30 samples with "unresolved read". The bisection's last steps put the input within 0.05 mV of the trip, where the latch does not resolve within the 4.5 ns left before sampling. The trip benches now sample 24.5 ns into the latch. Timing is judged separately by the read bench, which uses the 5 ns latch phase.

## Offset sigma of 2.57 mV at tt
The first amplifier had a 1/0.5 um NMOS latch behind a gain near 4 and missed the 2.5 mV row at tt. The latch pair is now 2/1 um, the loads were resized and shunt sources take part of the cell current, which gave 2.09 mV over 30 samples at tt.

## Preamplifier gain read twice too high
The noise include first divided the output difference by 0.5 mV while the two operating points were 1 mV apart in dV. The kT/C test case caught it (a gain of 8 where 4 was built in).

## Loop state lost between analyses
In the ngspice control block every `tran`, `op` and `dc` opens a new plot, and vectors made with `let` after it live in that plot, so the bisection's bracket went back to its first values. Values are now carried across analyses in control variables (`set name = $&vector`) and the plots are destroyed after each step.

## Instance name clash in the column bench
The bench's 1 kOhm resistor on the range-select input of the controller and the one on the macro's RANGE input were both named Rrange, and ngspice stopped with "device already exists". The controller's input resistor is now Rrange_sel.

## Controller bench
`cell` is a Verilog keyword, so a signal of that name did not compile in Icarus. Icarus 13's `$isunknown` returned 1 on a wide concatenation without any X bit, so the reset test uses a reduction XOR compared with X. The last read-back strobe is registered on the same edge that raises DONE, so the bench now waits two clocks after DONE before it counts.

## First read after idle started far above the static level
With no word line on, the amplifier nodes rise to about 1.1 V during the settling wait, and a 5 uA cell cannot pull them to the static level within one 5 ns precharge. The first enrolment read then started its evaluate near 1.0 V instead of 0.7 V, and its high-range trip moved by about 9%. rm_ctrl now enables row 0 for the last 8 cycles of the wait, so the first precharge starts where every later one does.

## Amplifier details met while sizing
A `.param` named `ln` collided with the ln() function inside the kit's device expressions and stopped ngspice with an expression error, so bench parameters carry longer names. The stacked shunt mirror collapsed whenever its node swung to VDD in the latch, which left 1 mV of history from one read to the next; the shunt is now parked on VSS outside evaluate. At ss_cold the PMOS half of the equalize and diode-gate switches barely conducts near 0.5 V, which left 18 mV between the sides after precharge; a 2 um NMOS diode switch and an NMOS equalizer between the held gates fixed it. A latch pair at L = 2 um did not resolve within 4.45 ns, so it is 4/1 um with a 2/0.5 um PMOS pair.

## Threshold above 24 mV when hot
With the 45-finger reference the transient trip of the high range ran from 21.7 to 25.6 mV over the corners and temperatures, because the read adds 6 to 20% to the static balance point. The reference now has 53 fingers, which gave 18.1 to 21.5 mV on the high range and 9.0 to 10.8 mV on the low range at every corner and temperature.

## Balance sweep did not converge at ss_cold
The threshold bench's static balance sweep started at dV = -40 mV, where the held evaluate has no operating point that ngspice could find at ss_cold and -20 C, and the failed analysis voided the whole run. Each sweep now starts near its own balance point.

## Threshold partly dynamic
The transient trip lay 6 to 21% above the balance point of a held evaluate, so the threshold rested on settling and steering charge. Four attempts were recorded at tt, -20 C, high range p read, against a static balance of 16.76 mV driven with +dV/2 and -dV/2 (scratch runs of the threshold deck, not kept):
1. Precharge in the evaluate configuration (shunts on, precharge diodes removed), the sources steered from the start of precharge, the column switch opened at SAE: 19.06 mV. At SAE the column switch took the cell current away while the injected current went on into the latch.
2. The sources also sent to their dumps at SAE: 19.94 mV. The inject switch turning off put its channel charge on SA, and it did so two gate delays after the column switch opened.
3. Steering held for the whole read, column switch and row on through the latch: 17.48 mV at tt, but 23.22 against 18.11 mV at ff, 85 C. An injecting unit hung its cascode drain and switches on SA while the other side had none, and the latch's common-mode step at SAE turned that capacitance difference into 5 mV of signal.
4. The steering pair moved between mirror and cascode, so every cascode stays on SA or SB in every mode: within 0.1 mV of the static balance at every corner tried. This is the circuit now.

## Threshold low once static
With the dynamic share gone the high-range trips fell to 16.3 mV at ff, -20 C, close to the 16 mV limit. The reference went from 53 to 48 fingers, which centres the range again.

## Read history of 1.4 mV at ss_cold
A read after a latched 1 tripped 1.41 mV away from one after a latched 0 (history bench, ss_cold). Two causes: the cascode of a dumped unit had a floating source, which the latch swing charged and which then leaked about 10 nA back into the next evaluate, and the 1 um equalizer left 4.3 mV between SA and SB at the end of precharge. A dumped unit's cascode gate is now pulled to VDD, and the equalizer is 4 um wide, which left 0.08 mV at the end of precharge in the same scratch run.

## Trip search stalled on a symmetric read
Deciding each step on SA-SB 2.5 ns into the latch, the first step of a mismatch-free search lands on dV = 0 exactly, where a symmetric latch does not split at all. The bracket now ends at 20.1 mV, and only a split under 10 uV counts as unresolved.

## Noise bench measure
`meas ... find v(xread.sa,xread.sb)` is not a vector inside a control block, so the decision gain was missing; the difference is taken with `let` first.

## Offset short of the stretch row
The offset was 2.06 mV at ss_cold over 30 samples. Scratch runs of the offset bench at ss_cold with mismatch switched off in one group at a time put 1.77 mV on the loads, 0.94 mV on the column switch and 0.68 mV on the latch pairs. The shunt sources had drifted to 13% of the read current as the reference grew, so the loads carried the rest. Three attempts, offset bench at ss_cold, 30 samples, with the read bench at ss, 1.08 V, 85 C:
1. Shunts at 25 reference fingers a side (about half the read current), loads 3 um long: 1.40 mV, but the read cycle reached 20.07 ns and one trip read stayed balanced 2.5 ns into the latch.
2. The same with 2.2 um loads: 1.54 mV, read cycle 19.64 ns. This is the circuit now.
3. Column switch 0.26 um long as well: 1.47 mV, read cycle 19.71 ns, but one sample's operating point failed to converge, so it was not kept.

## Noise at decision above 1 mV after the load change
With the shunts at half the read current the loads carried less current, so the first stage's DC gain rose from 3.3 to about 6 while its gain at the decision stayed near 2. The noise bench refers the settled output noise through the decision gain, and the first CI run with the drawn amplifier gave 1.37 mV at ff_hot and 1.19 mV at tt. The loads were resized to 2.35 um diode and 0.65 um cross-coupled devices for a DC gain near 3, which gave 0.89 mV at ff_hot and 0.69 mV at ss_cold in `signoff sim` runs of the noise bench.

## Latch too slow once drawn
The first drawing put 49.6 fF of wiring on SA and on SB, and the amplifier's own decision time went from 3.09 ns on the schematic to 4.54 ns at ss_cold against 4.5 ns. The PMOS latch went to 4 um with a 4 um head and a 6 um tail, the output chain was doubled, and the routing was rebuilt around SA and SB (25.8 fF each), which gave 3.06 ns extracted at ss_cold.

## Dynamic offset on the extraction
The first CI run on the extraction put the transient trips 1.0 to 2.9 mV away from the static balance, where the schematic gave under 0.1 mV. The extraction showed switching nets coupling unequally into SA and SB (LAT_N 1.56 against 1.81 fF, LAT 0.32 against 0.50 fF, HEAD 1.07 against 0.68 fF, EQ 0.45 against 0.25 fF), where shared nets cross the axis of the mirrored halves.
The shields on both sides of the SA and SB tracks and mirrored stub ends brought every coupling pair within 0.009 fF in the extraction. The CI run on commit 6f8996f then gave 0.30 mV (low range) and 0.91 mV (high range) between the transient trip and the static balance at tt and at most 0.59 mV at ff_hot, but 0.73 and 1.95 mV at ss_cold, -20 C, against 0.5 and 1 mV. At ss_cold the first stage is not settled at the end of evaluate, and the cell current, which enters through the column switch and the bitline, and the injected current, which enters SA and SB directly, have not reached the same share of their final value. The static_threshold rows stay open with these figures.

## Every cell marked in the column on the extraction
The CI run on commit 6f8996f marked 16 of 16 cells in five of the six column runs (15 in the sixth), where the schematic had marked 7 to 9, and the sf, 1.08 V, -20 C crossing on the schematic had read back 2 of 15 marked cells wrong. The controller changed the threshold select between the two reads of each cell. A unit that is switched on must pull its cascode gate from VDD down to VPC through a 0.3 um NMOS whose gate drive at VPC is close to its threshold, and the gate charge of the two units pumps VPC up by 50 to 70 mV, which weakens that NMOS further. A scratch copy of the tt column run, 445 ns, with the switch of p and n reads recorded: the p and n reads of a cell differed by about 1 mV at SA-SB, where 20 mV of threshold should move it by some 40 mV. Three attempts:
1. Gate switches 2 um wide, in the extracted netlist of the scratch copy: VPC rose to 0.70 V and the cascode gates stayed 0.3 to 0.5 V above it to the end of evaluate.
2. The same with the VPC branch of rm_bias eight times stronger: the rising DUMP line kicked each gate to 1.5 V, and the gates reached VPC only 8 ns into evaluate. The p and n reads of a cell still differed by under 10 mV at SA-SB.
3. The threshold select held between reads. A scratch run of the read path at ss, 1.08 V, -20 C, held in precharge with the select switched once, put the cascode gates within 17 mV of VPC after 80 ns and settled at 130 ns. rm_ctrl now reads every cell with the p threshold, waits 40 cycles (200 ns) with the n threshold selected, reads every cell with it, and waits 40 cycles more before the read-back. This is the circuit now, and a steady select for 200 ns before a read is part of the macro's timing. The column bench runs 400 ns longer.

## Offset search outside its bracket on the extraction
The offset bench bracketed its trip search 3.2 mV either side of the static balance. On the extraction three of the 90 searches (tt sample 22, ff_hot samples 22 and 24) found every read 0, so the offset row gave no value. The transient trip of those samples lies more than 3.2 mV from its balance. The offset and no-threshold searches now bracket 6.4 mV either side, eight steps to 0.05 mV.

## Common mode at evaluate on the extraction
The read bench put the common mode at the start of evaluate 25 mV (tt), 17 mV (ss_cold) and 66 mV (ff_hot) from its held-evaluate level on the extraction (CI run on commit 6f8996f), against 50 mV. A scratch run of the read bench at ff_hot showed the common mode after the latch at VDD/2 = 0.65 V and the held level at 0.78 V, approached with a time constant of about 4.6 ns, set by the loads' small current against the SA and bitline capacitance, so 5 ns of precharge leaves a third of the step. The latch's tail and head also float in precharge and evaluate, and the latch pairs draw current from SA and SB while those nodes charge. Three attempts, each on the read bench at the three corners:
1. The tail held at VDD less an NMOS threshold and the head at a PMOS threshold above VSS through two small switches in precharge and evaluate, on the extracted netlist of the scratch copy: 57.2 mV at ff_hot. Not kept.
2. A scratch copy of the extraction, probed through precharge at ff_hot, showed a second cause: when EQ falls, the 4 um NMOS equalizer puts its channel charge on SA and SB and the common mode drops 19 mV in 0.3 ns, while the 1 um PMOS equalizer gives back only a fraction. With the PMOS equalizer 8 um wide and the tail and head held as in attempt 1: 35.7 mV (ff_hot) and 38.2 mV (ss_cold). Drawn, with the holds at a threshold from the rails, it gave 37.8 mV at ff_hot, but at ss_cold, -20 C, the high-range trip moved 3.0 mV from its static balance and two trip searches left their bracket: the held head must first climb from a threshold above VSS, and the PMOS pair that carries regeneration at ss_cold starts later. Not kept.
3. The PMOS equalizer alone at 10 um (five 2 um fingers), so that its charge at turn-off offsets that of the NMOS equalizer: 41.6 mV at ff_hot and 30.5 mV at ss_cold in the scratch copy, and 41.5 mV at ff_hot once drawn and extracted (`signoff sim` of the read, threshold, history and noise benches at the three corners). The static threshold rows stayed where they were (1.91 mV at ss_cold, -20 C), the tt high range moved from 0.90 to 0.95 mV against 1 mV, the read cycle at ss_cold from 19.05 to 19.21 ns, and the noise at ff_hot from 0.905 to 0.920 mV. This is the circuit now.


## Static threshold at ss_cold on the extraction
After the shields (the first attempt, under "Dynamic offset on the extraction"), the transient trip at ss_cold, -20 C, still lay up to 0.74 mV (low range) and 1.93 mV (high range) above the static balance, against 0.5 and 1 mV, while tt and ff_hot met both rows. At ss_cold the amplifier's supply sits about 0.45 V above SA and SB, so the NMOS latch pair is below threshold at SAE and regeneration waits about 1 ns for the PMOS head; at the static balance SA-SB at the end of evaluate is 0.17 mV, but the injected side gains about 2 mV of equivalent input during that window. Two more attempts, on scratch copies of the extracted netlist, threshold deck at ss_cold, high range, p read:
2. The PMOS head switched on before the NMOS tail (LAT driven from LAT_N in rm_sactl): worse; a read at the balance plus 2 mV still resolved the wrong way 2.5 ns into the latch.
3. The NMOS latch pair twice as wide: the trip fell by about 0.5 mV and stayed about 1.5 mV above the static balance, with more load on SA and SB. Not kept.
Three attempts are recorded. The high-range mismatch rows at ss_cold, whose one sample over 24 mV carried this share, are met since the reference was centred (below).

The cause was in the wiring, not in the latch. Rerunning the CI deck at ss_cold, -20 C, with groups of extracted capacitors deleted showed that the 42 couplings (13.9 fF) between the clocked nets (HEAD, TAIL, LAT, LAT_N, EQ, EQ_N) and the injection units' inner nets carried the whole excess, 6.6 fF of it from HEAD to the cascode sources. HEAD rises at SAE, and an injecting unit passes the kick on its cascode source into SA or SB while the latch decides. The first drawing's channel router had put those nets side by side, and the cascode-gate nets ran the height of the amplifier (69 to 76 fF each, 92 fF between the two sides).

4. rm_sa redrawn with the injection units in a region of their own below a substrate tap row, every clocked net above it, and every route written out net by net. The clocked nets now couple 0.001 fF into the inner nets, HEAD nothing into the cascode sources, and the two sides' cascode gates 1.5 fF into each other (`make extraction`). `signoff sim signoff/rhombus_mark.toml threshold --corner ss_cold` on the new extraction put the transient trip within 0.035 to 0.082 mV of the static balance on both ranges at -20, 27 and 85 C. This is the drawing now.

## Read slower on the new drawing
The redrawn rm_sa decided later than the first drawing: SAE to DOUT at ss, 1.08 V, 85 C went from 3.96 to 4.58 ns, and at ss_cold from 3.49 to 3.94 ns, against 4.0 ns that the 5 ns phase leaves after the 0.5 ns clock to SAE budget and the 0.5 ns validity margin (`signoff sim ... read` with the corner's `--at` values). Deleting extracted capacitors from a copy of the run folder located the time: the coupling between SA and SB (8.8 against 6.3 fF) cost 0.39 ns, the wiring of XA and YA (7.4 against 3.1 fF each, beside a VDD column and each other) 0.36 ns. Three attempts:
1. The VDD column at x = +-14 pitches, a shield between the cascode-gate columns, cut to the units' region so that it no longer runs beside XA and YA: 4.51 ns.
2. An empty track between the XA and YA tracks in each channel, and YA's column two pitches further out: 4.47 ns.
3. The PMOS latch pair XPLA and XPLB from 4/0.5 um to 6/0.3 um. The first stage's gate load on SA and SB is about the same, and regeneration at 1.08 V is carried by these devices. On a copy of the extracted netlist L = 0.4, 0.35, 0.3 and 0.25 um gave 4.05, 3.85, 3.64 and 3.43 ns, and the drawn 6/0.3 um pair 3.31 ns at ss, 1.08 V, 85 C and 3.02 ns at ss_cold. This is the circuit now, and flow/constraint.sdc takes 3.32 ns.

## Offset wider on the new drawing
The offset bench at tt over 30 samples gave 1.75 mV sigma on the new drawing with the first PMOS latch pair and 1.92 mV with the 6/0.3 um pair (`signoff sim signoff/rhombus_mark.toml offset --corner tt`), where the first drawing had given 1.18 mV over the first 12 samples and 1.20 to 1.33 mV at the CI corners. The extracted devices are numbered in a different order on each drawing, so a sample's draws differ between them, and 30 samples leave the sigma uncertain by about 13%. The binding 2.5 mV row holds, and the 1.5 mV stretch row, met on the first drawing, is missed.

The cause is the sample, not the drawing. The tt run folder of each drawing was rerun with seeds 31 to 90 (ngspice by hand on copies of the folders of `signoff sim ... offset --corner tt --samples 30`, commits 972648c and 5266534): over all 90 seeds the redrawn amplifier gives 1.52 mV and the first drawing 1.55 mV, and the first drawing's seeds 31 to 90 alone give 1.68 mV. Both sit at the stretch limit, and 30 fixed seeds decide on which side a drawing reads. Three trials on copies of the redrawn tt folders, to find a lever worth a redraw:
1. rm_sactl's first LAT and LAT_N drivers: 1.55 mV over seeds 1 to 30 (population sigma, from 1.64 on the same draws). The stronger drivers carry the read time at ss, 1.08 V, 85 C, so they stay.
2. Both latch pairs of twice the area, as a second extracted device beside each: 1.43 mV over 90 seeds against 1.52. The latch pairs are not the main share.
3. No wire capacitance in rm_sa: 1.46 mV over seeds 1 to 30; a 4/0.5 um PMOS pair: 1.63 mV.
The static balance of a held evaluate spreads 1.14 mV over seeds 1 to 30, and the trip's share beyond it 1.43 mV; what carries that share is not found yet. The row stays in the pending list with these figures.

## Thresholds with mismatch above their windows at ss_cold
On the extraction the high range with mismatch reached 24.75 mV at ss_cold sample 2 (CI run on commit 9f9fc63), and after the wider PMOS equalizer the low range reached 12.52 mV there as well (CI run on commit e7332cc), against 24 and 12.5 mV. The mismatch-free trips ran from 18.51 to 23.69 mV (high) and 9.18 to 11.63 mV (low), so the range sat about 1.1 mV above the middle of the window: the extraction adds the dynamic share at ss_cold that the schematic, on which the reference was centred, does not have. The reference went from 48 to 51 fingers, which centres the extracted range; `signoff sim` of the threshold bench at ss_cold and ff_hot then gave 17.45 to 22.41 mV (high) and 8.65 to 10.99 mV (low) without mismatch, and at most 23.42 and 11.97 mV with it.

## Read history at the ss, bcs crossing
The crossings run on commit 38a41ec (schematics) put 0.78 mV between the trips after a latched 1 and a latched 0 at ss, 1.08 V, -20 C with bcs passives, against 0.25 mV; the run on commit fa0474d had given 0.59 mV there, before the PMOS equalizer was widened. The same bench at ss_cold with wcs passives gives 0.16 mV in CI, and every other crossing gives 0. The cause has not been found yet and no attempt is recorded; the case stands in the pending list.

## Model threshold against the extracted trip
The model bench takes the threshold from DC terms of the same sample at 27 C: the replica current I_rep, the current that each setting steers into SA or SB held at their balance levels (k I_rep), and the read cell's transconductance gm into those held nodes. Against the trips of the same run, relative to its no-threshold trip, the low range agreed within 0.39 mV (tt) and 0.82 mV (ss_cold), and the high range missed the 1 mV row (`signoff sim` of the model bench, two samples, tt and ss_cold, before the first CI run of the model). Three attempts:
1. t = k I_rep / gm with gm the small-signal slope at the sample's offset: 1.00 to 1.04 mV at tt, 1.80 to 1.95 mV at ss_cold, the trip always above the model. The CI run on commit c3a79de, with the secant of attempt 2, gave 1.01 and 1.05 mV at tt, 1.80 and 1.99 mV at ss_cold and 0.63 mV at ff_hot.
2. gm taken as the secant from the offset to the offset plus t, which the model bench keeps, so the cell's curvature counts: the threshold moved by at most 0.03 mV and the misses stayed where they were.
3. The best a DC threshold can reach is the balance point of a held evaluate, which the balance bench and the static_threshold rows measure on the mismatch-free amplifier. That balance itself lies 0.95 mV (tt) and 1.77 mV (ss at 27 C) below the trip (CI run on commit 7e94ac6), so no further DC term closes the gap.
The cause is the share of the threshold that the transient adds at SAE, the one the static_threshold rows stand for. model_threshold_high stays in the pending list with its best figure until that share is removed from the circuit.

## Noise at ss, 1.08 V, 85 C on the extraction
The model bench runs the noise deck at -20, 27 and 85 C at each corner's process and supply, and so visits ss at 1.08 V and 85 C, which the noise row's corners did not visit until the locked limits held that row at the three temperatures. There the noise at the decision reads 1.01 and 1.02 mV on the extracted column with mismatch (samples 1 and 2, CI run on commit c3a79de), against 1 mV, because the gain at SAE falls to 1.29 to 1.31 from 1.43 at 27 C. tt at 85 C gives 0.99 mV. The crossings run on the schematics had found at most 0.90 mV. No attempt is recorded yet, and the case stands in the pending list. The model uses the largest of the three temperatures' noise for every read. On the redrawn amplifier the same deck reads up to 1.07 mV there, and 1.06 mV at tt and 85 C (CI run on commit 4aeb0af). The CI run on commit 17ab47f reads 1.05 and 1.06 mV there, and 1.03 mV at tt and 85 C. With the larger bias (CI run on commit 187e4dc) it reads 1.04 mV there and 1.02 mV at tt and 85 C. The noise row itself, on the mismatch-free path, now misses at the same two points: 1.054 mV at ss, 1.08 V, 85 C and 1.038 mV at tt, 85 C, with 0.955 mV at ff, 1.32 V, 85 C (CI run on commit f0ac674). It stands in the pending list as rhombus_mark:spec:noise, still with no attempt.

## CI over its budget with the model
The first CI run with the model bench (commit c3a79de) took 1902 s against 1800 s. Its spec check took 1290 s and its planted faults 569 s, of which the fault short_replica_strings took about 560 s: a fault reruns its row's corners one after another, and each model run (165 to 212 s) kept one core busy with its decks in series while six others idled. The model bench now runs the decks that need no result of each other side by side (the three temperatures' static decks, the four threshold trips once the no-threshold trip is known, the temperature shift beside them, and both ranges' model runs), which brought a model run at ss_cold to about 96 s of wall time alone. CI on commit 1dbd3d9 then took 1720 s (spec 1410 s, faults 259 s). The offset bench then dropped its two gain transients, since the noise and model benches give the gain at the decision and its balance sweep gives the held stage's gain.

## Read history at ss_cold on the new drawing
The first CI run on the redrawn amplifier (commit 4aeb0af) put 1.96 mV between the trips after a latched 1 and a latched 0 at ss_cold, against 0.25 mV, where the first drawing had given 0.16 mV. Reruns of that run folder with extracted capacitors deleted showed two causes. A latched 1 leaves XA high, and at the next precharge XPOA, whose gate SA sits 0.5 V below XA, passes XA's charge into SB until the weak XNOA has pulled XA down. And USA and USB, which follow SA and SB through the latch and meet them again in precharge, ran on adjacent tracks (10.9 fF) with unequal neighbours. Attempts, all with `signoff sim signoff/rhombus_mark.toml history --corner ss_cold` or on the copied run folder:
1. An NMOS on each of XA and XB, gated by EQ, clears them in precharge: 0.51 mV, the same for 0.15, 0.3 and 0.6 um.
2. A VDD track between USA and USB wherever both cross the axis: 0.39 mV.
3. In the two shunt channels each of USA and USB between VDD and its own side's MS node: 0.35 mV, of the opposite sign.
4. That order in the cs_hi channel only, the old order in tap_vdd_upper, so the two residues cancel: 0.078 mV, and 0.117 and 0.039 mV at tt and ff_hot. This is the drawing now. The balance rests on the neighbours of two tracks, so the row is worth watching after any change to the shunt channels.

## CI time on the new drawing
.ci/run on a clean clone of commit 4aeb0af took 2995 s against the 1800 s budget, with 2444 s in the spec check of rhombus_mark, where the first drawing had taken 1212 to 1349 s. The landing of commit e0658b5 took 3284 s in CI.

The cause is the host. The first drawing (commit 5266534) and the redrawn one were run side by side with the same benches: 39.9 and 41.9 s for an offset run, 226 and 230 s for a threshold run at tt, 27 C. Eight offset runs of the first drawing at once took 39 to 63 s each, where the CI run on commit 052d491 had taken 21 to 42 s for the same runs, so the same work costs about 1.8 times as much on this host as on the day of that run. The spec check's ngspice runs added up to about 16800 CPU-seconds in the CI run on commit 4aeb0af. Attempts, on copies of run folders (ngspice `rusage`):
1. A read is one operating point (about 620 Newton iterations, by gmin stepping) and one transient (about 690). With `.nodeset` for all 225 nodes from the sample's own solution and no `noopiter`, the operating point took 4 iterations, but once a threshold was selected it took 414 to 778, more than gmin stepping, since the nodesets no longer fit. No ngspice control command was found that sets nodesets from inside a run, so this was dropped.
2. `optran` instead of gmin stepping: 491 to 559 iterations against 524. Dropped.
3. The threshold searches, whose trips lie within 0.1 mV of the predicted shift without mismatch and within 0.40 mV of the model's t with it, bracket 0.75 mV either side in six steps (five in the model bench) and go on 2.25 mV further only when every read went one way, so the reach and each search's step are kept. A threshold run at tt, 27 C took 173 s against 206 s, with the same figures; a planted one-sided bracket on an offset folder went on as meant (12 reads, trip within one step of the wide search). Landed.
The offset search gains nothing from a narrow bracket, since its trip lies 1.43 mV sigma from the balance it is centred on. CI on a clean clone of commit 17ab47f then took 2669 s: spec check 2191 s, with the threshold bench's runs at 4456 s against 6073 s on 4aeb0af, and faults 412 s. Its ngspice runs add up to 15237 s, about 1900 s of wall time on 8 cores before the faults, so the budget can't be met on this host without dropping runs that the specification asks for. The row stays in the pending list with 2669 s.

## Threshold spread over the bias blocks' mismatch
On the extraction (threshold bench, 30 samples at tt, commit 5266534, outside CI) t spread 0.96 and 0.98 mV sigma on the high range and 0.54 and 0.50 mV on the low range, and fixed-seed samples left their windows at ss and ff, 1.08 V, 85 C (up to 25.57 and 12.96 mV). The split, by `bench/mismatch_split.py` on the schematic at tt, 27 C: the balance bench's deck with mismatch on in one group at a time (every other device at mm_ok=0), seeds 1 to 12 a group, sigma of each threshold relative to the same sample's no-threshold balance, and in brackets as a share of t. With mismatch off on some devices the others draw other numbers for the same seed (the groups' shifts do not add up to the run with all mismatch on, sample by sample), so each group is a sample of its own, and twelve seeds put each sigma within about 20 % (one sigma).

| group | 3 by 3 replica and VG strings, reference of 51 (commit 00dc9a5, the script's groups then naming XMD and XMR) | 24 strings of 6 and 8 by 8 VG strings, reference of 141 |
|---|---|---|
| VG diode strings with their select and footer | 0.19 / 0.38 mV (2.1 %) | 0.08 / 0.16 mV (0.8 %) |
| read replica with its select and footer | 0.37 / 0.74 mV (4.2 %) | 0.14 / 0.29 mV (1.5 %) |
| PMOS reference and its cascode | 0.03 / 0.06 mV (0.3 %) | 0.02 / 0.04 mV (0.2 %) |
| unit mirrors, p / n read | 1.4 / 1.9 % low, 1.0 / 0.9 % high | 1.4 / 1.9 % low, 1.0 / 0.9 % high |
| cascodes and their gate branch, steering, shunts | 0.004 mV or less | 0.004 mV or less |
| amplifier, column switch, idle cells, drivers | 0.3 to 0.4 % | 0.3 to 0.4 % |
| all at once, p / n read | 7.0 / 5.6 % low, 6.0 / 6.1 % high | 2.4 / 4.1 % low, 2.4 / 2.6 % high |

Figures are low / high range where one share serves both. The cascodes, steering and shunts act on both sides or only on the mirror's drain, so they cancel in a threshold taken against the same sample's no-threshold point. The unit mirrors sit in the drawn rm_sa and are unchanged; they are now the largest share of the low range. Attempts, each measured with the balance bench over the three CI corners at -20, 27 and 85 C and the twelve crossings of `bench/crossings.toml` (static balance, mismatch-free; the CI corners on the extracted rm_sa, the crossings on its schematic):
1. Twelve strings of twelve cell devices and eight strings of eight VG units (reference 51 fingers, then 49 to centre): over 30 seeds at tt the high range spread 2.2 and 2.5 % and the low range 2.7 and 3.2 %, but t ran from 17.19 mV (sf, 1.32 V, -20 C) to 22.17 mV (fs, 1.08 V, 85 C). Long strings average away the drain dependence that the read cell has, so t fell 14 % from 1.08 to 1.32 V, and a span of 1.29 leaves no reference that keeps both extremes times (1 +- 3 sigma) inside the window for a sigma above 2.3 %. A threshold run at tt also took 330 s against 229 s.
2. 24 strings of six (I_rep about 2.9 times the cell's side current, reference 144 then 139 fingers) with the select and footer scaled to that current (0.9 um): t ran from 23.55 to 29.80 mV at 139 fingers, a span of 1.27.
3. 24 strings of six with one cell side's select and footer (0.3 um): the footer's drop at 2.9 times the current falls as VDD rises, so I_rep follows the cell's supply dependence, and the span fell to 1.20, but the replica's drain sat at 0.218 V at ss, 1.08 V, -20 C against the 0.3 V of the replica_drain row.
4. As 3, with the select scaled to the current (0.9 um) and the footer kept: the drain keeps 0.340 V at ss, 1.08 V, -20 C, and t spans 1.19. With the reference at 141 fingers the mismatch-free static balance runs from 18.06 to 21.50 mV (high) and 9.03 to 10.77 mV (low), so the extremes stay inside the windows for a sigma of t up to 3.8 % (high) and 5.4 % (low). This landed. The shunts follow the reference's finger current and carry 3.07 uA a side against 2.87 uA before (+7 %, held evaluate at tt, 27 C, schematic, mismatch off); the offset, noise and read rows hold in the CI run on commit 187e4dc.

The cost: I_rep is 15.8 to 21.5 uA at tt, 27 C, at ss, 1.08 V, -20 and 85 C, and at sf and fs, 1.08 V, -20 C, instead of about 6 uA, and the bias holds 208 series-parallel devices instead of 18, which lengthens every transient deck.

## No-threshold trip beyond the model bench's bracket
With the new bias every device after rm_bias draws other mismatch numbers for the same seed, so each fixed-seed sample is a new amplifier. At ff_hot sample 2 the model bench's no-threshold trip lay more than 3 mV from the static balance, every read of its search went one way, and the bench stopped (`signoff sim` of the model bench at ff_hot, two samples, outside CI). The search now goes on 3.4 mV further on that side, in seven more steps, as the threshold searches do, so it reaches the offset bench's 6.4 mV; the same run then gave marked_high 0.536 and 0.545 and model thresholds within 0.07 mV of the trips.
