* trip search against a comparator with a known trip point
.param trip_true=3.37m
Vsup vdd 0 1.2
Vg vg 0 0.5
Vdv dv 0 0
Ega vga vg dv 0 0.5
Egb vg vgb dv 0 0.5
xread vga vgb vdd comparator
.subckt comparator inp inn vdd
* SA falls when MA wins, that is when dV lies above the trip
Bsa sa 0 V = (v(inp) - v(inn) > trip_true) ? 0 : v(vdd)
Bsb sb 0 V = (v(inp) - v(inn) > trip_true) ? v(vdd) : 0
Rla sa 0 1meg
Rlb sb 0 1meg
.ends comparator
.control
set num_threads=1
let trip_lo = -0.02
let trip_hi = 0.02
let trip_steps = 10
let trip_wide = 0
let trip_wide_steps = 0
let trip_tstep = 1e-10
let trip_tstop = 1e-9
.include ../../bench/trip_search.inc
print trip
.endc
.end
