* rhombus-mark balance: static balance points of a held evaluate on both ranges, DC only
.include ../cells/rm_column.spice
.include readout_dut.inc
.include single_read.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG, both from the one source vdv that carries dV
Vdv dv 0 0
Ega vga0 vg dv 0 0.5
Egb vg vgb0 dv 0 0.5

.control
set num_threads=1

* no threshold
alter vpth_sel dc = 0
alter vnth_sel dc = 0
alter vrange_sel dc = 0
let balance_start = 0
.include balance_search.inc
set balance_none = $&balance

* low range, p and n reads
alter vpth_sel dc = 1
let balance_start = 10m
.include balance_search.inc
set balance_low_p = $&balance
alter vpth_sel dc = 0
alter vnth_sel dc = 1
let balance_start = -10m
.include balance_search.inc
set balance_low_n = $&balance

* high range, p and n reads
alter vrange_sel dc = 1
alter vnth_sel dc = 0
alter vpth_sel dc = 1
let balance_start = 20m
.include balance_search.inc
set balance_high_p = $&balance
alter vpth_sel dc = 0
alter vnth_sel dc = 1
let balance_start = -20m
.include balance_search.inc
set balance_high_n = $&balance

setplot const
let offset_static_mv = $balance_none * 1000
let low_p_static_mv = $balance_low_p * 1000
let low_n_static_mv = -$balance_low_n * 1000
let high_p_static_mv = $balance_high_p * 1000
let high_n_static_mv = -$balance_high_n * 1000
print offset_static_mv low_p_static_mv low_n_static_mv high_p_static_mv high_n_static_mv
.endc
.end
