* rhombus-mark threshold: absolute trip points of a mismatch-free read path on both ranges
.include ../cells/rm_column.spice
.include readout_dut.inc
.include single_read.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG
Vga vga0 vg 0
Vgb vg vgb0 0
.option method=gear

.control
set num_threads=1
let trip_tstep = 100p
* The latch is given 24.5 ns here, because a read close to the trip resolves slowly;
* the read bench times the 5 ns latch phase.
let trip_tstop = 39.5n

* no threshold
alter vpth_sel dc = 0
alter vnth_sel dc = 0
alter vrange_sel dc = 0
let trip_lo = -20m
let trip_hi = 20m
.include trip_search.inc
let offset_mv = trip * 1000
print offset_mv

* low range, p read
alter vpth_sel dc = 1
alter vnth_sel dc = 0
alter vrange_sel dc = 0
let trip_lo = 0
let trip_hi = 40m
.include trip_search.inc
let low_p_mv = trip * 1000
print low_p_mv

* low range, n read
alter vpth_sel dc = 0
alter vnth_sel dc = 1
alter vrange_sel dc = 0
let trip_lo = -40m
let trip_hi = 0
.include trip_search.inc
let low_n_mv = -trip * 1000
print low_n_mv

* high range, p read
alter vpth_sel dc = 1
alter vnth_sel dc = 0
alter vrange_sel dc = 1
let trip_lo = 0
let trip_hi = 40m
.include trip_search.inc
let high_p_mv = trip * 1000
print high_p_mv

* high range, n read
alter vpth_sel dc = 0
alter vnth_sel dc = 1
alter vrange_sel dc = 1
let trip_lo = -40m
let trip_hi = 0
.include trip_search.inc
let high_n_mv = -trip * 1000
print high_n_mv

* static balance points in a held evaluate, for the injected share and the bias figures
* Each sweep starts near its balance point, because an operating point far off it does not converge at ss_cold.
alter veval_sel dc = 1
alter vgb dc = 0
alter vpth_sel dc = 0
alter vnth_sel dc = 0
dc vga -5m 5m 0.02m
meas dc balance_none when v(xread.sa)=v(xread.sb)
set balance_none_value = $&balance_none
alter vpth_sel dc = 1
alter vrange_sel dc = 1
dc vga 0 40m 0.05m
meas dc balance_high when v(xread.sa)=v(xread.sb)
let inj_share_pct = 100 * (high_p_mv / 1000 - offset_mv / 1000) / (balance_high - $balance_none_value)
print inj_share_pct
op
let replica_drain_v = v(xread.xbias.dr)
let vg_v = v(vg)
print replica_drain_v vg_v
.endc
.end
