* static balance search against an amplifier with a known balance point and a curved response
.param balance_true=4.21m gain=6
Vsup vdd 0 1.2
Vg vg 0 0.5
Vdv dv 0 0
Ega vga vg dv 0 0.5
Egb vg vgb dv 0 0.5
Veval_sel eval_sel 0 0
xread vga vgb eval_sel amplifier
.subckt amplifier inp inn hold
* held evaluate only: with the hold off the outputs sit together
Bsa sa 0 V = 0.6 - v(hold) * (gain * (v(inp) - v(inn) - balance_true) + 20 * (v(inp) - v(inn) - balance_true)^2)
Bsb sb 0 V = 0.6
.ends amplifier
.control
set num_threads=1
let balance_start = 0
.include ../../bench/balance_search.inc
print balance balance_gain
.endc
.end
