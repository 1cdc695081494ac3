* rhombus-mark history: trip of a read that follows a latched 1 against one that follows a latched 0
.include ../cells/rm_column.spice
.include readout_dut.inc
.param iref=5u tedge=100p

* two reads of 5 + 10 + 5 ns on cell 0, the row on throughout
Vpre pre_n_s 0 PWL(0 0 5n 0 {5n+tedge} {vdd} 20n {vdd} {20n+tedge} 0 25n 0 {25n+tedge} {vdd})
Vsae sae_s 0 PWL(0 0 15n 0 {15n+tedge} {vdd} 20n {vdd} {20n+tedge} 0 35n 0 {35n+tedge} {vdd})
Vwl0 wl_en0_s 0 {vdd}

* The first read sees +-30 mV, so it latches hard; the trip search moves the second read only.
Vdv dv 0 0
Ega vga0 first_a dv 0 0.5
Egb first_b vgb0 dv 0 0.5
Vfirst_a first_a vg PWL(0 15m 20n 15m {20n+tedge} 0)
Vfirst_b vg first_b PWL(0 15m 20n 15m {20n+tedge} 0)
.option method=gear

.control
set num_threads=1
let trip_steps = 10
let trip_wide = 0
let trip_tstep = 100p
let trip_tstop = 37.5n
let trip_lo = -20m
let trip_hi = 20.1m

* after a latched 1
.include trip_search.inc
set after_one = $&trip

* after a latched 0
alter vfirst_a pwl = [ 0 -15m 20n -15m 20.1n 0 ]
alter vfirst_b pwl = [ 0 -15m 20n -15m 20.1n 0 ]
let trip_lo = -20m
let trip_hi = 20.1m
.include trip_search.inc
set after_zero = $&trip

setplot const
let after_one_mv = $after_one * 1000
let after_zero_mv = $after_zero * 1000
let history_mv = abs(after_one_mv - after_zero_mv)
print after_one_mv after_zero_mv history_mv
.endc
.end
