# Test inputs

| file | what it is |
|---|---|
| trip_known.sp | trip search around a behavioural comparator whose trip point is a parameter, decided on its latch nodes |
| balance_known.sp | static balance search around a held amplifier with a known balance point and a curved response |
| noise_known.sp | input-referred noise of an amplifier with a known gain and kT/C output noise |
| column_record_full.txt | decision record of the column bench, tt, sample 1, from `signoff sim signoff/rhombus_mark.toml column --corner tt` |
| column_record_early.txt | the same record with its last read-back decision and DONE removed, so it stops one read early and must give no value |
| rule_layouts.py | small layouts with known answers for `layout/rules.py`, drawn with klayout.db into each test's temporary folder. They hold N+ at set distances from substrate ties, wide lines beside neighbours at set spaces and runs, and rows of gates in common-centroid and slipped order with their groups files |
| couplings_known.spice | an rm_sa subcircuit in the form of a Magic extraction, with made-up couplings whose sums between the clocked nets and the injection units, HEAD and the cascode sources, the two sides' cascode gates, and on SA and SB are written in its header |
