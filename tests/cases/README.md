# Test inputs

| file | what it is |
|---|---|
| trip_known.sp | trip search around a behavioural comparator whose trip point is a parameter |
| noise_known.sp | input-referred noise of an amplifier with a known gain and kT/C output noise |
| column_record_full.txt | decision record of the column bench, tt, sample 1, from `signoff sim signoff/rhombus_mark.toml column --corner tt` |
| column_record_early.txt | the same record with its last read-back decision and DONE removed, so it stops one read early and must give no value |
