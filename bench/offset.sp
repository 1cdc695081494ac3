* rhombus-mark offset: input-referred trip point of a mismatch-free cell
.include ../cells/rm_column.spice
.include readout_dut.inc
.include single_read.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG, both from the one source vdv that carries dV
Vdv dv 0 0
Ega vga0 vg dv 0 0.5
Egb vg vgb0 dv 0 0.5
.option method=gear

.control
set num_threads=1

* The static balance of a held evaluate carries every mismatch but the latch's, whose share is
* near 0.7 mV sigma. On the extraction the transient trip of one sample in thirty lay more than
* 3.2 mV from its balance, so the search brackets 6.4 mV either side of it, eight steps to 0.05 mV.
* The bracket is a little longer above, so that no step of a symmetric read lands on its balance.
let balance_start = 0
.include balance_search.inc
set gain_value = $&balance_gain
let trip_lo = balance - 6.4m
let trip_hi = balance + 6.45m
let trip_steps = 8
let trip_wide = 0
let trip_tstep = 100p
let trip_tstop = 17.5n
.include trip_search.inc
let offset_mv = trip * 1000
print offset_mv

* gain of the held first stage at its balance, from the same sweep; the noise bench gives the gain
* at the decision
let gain = $gain_value
print gain
.endc
.end
