* rhombus-mark noise: input-referred noise at decision, an estimate from .noise at the evaluate point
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

* gain at the decision: SA-SB just before SAE for reads half a millivolt either side of balance
* The first stage has not fully settled when SAE rises, so this gain is below the DC gain
* and the noise is referred through it.
alter vga dc = 0.25m
alter vgb dc = 0.25m
tran 100p 15n
let decision_split = v(xread.sa) - v(xread.sb)
meas tran decision_plus find decision_split at=14.95n
set decision_plus_value = $&decision_plus
alter vga dc = -0.25m
alter vgb dc = -0.25m
tran 100p 15n
let decision_split = v(xread.sa) - v(xread.sb)
meas tran decision_minus find decision_split at=14.95n
let decision_gain = abs($decision_plus_value - decision_minus) / 1m
set decision_gain_value = $&decision_gain

* held in evaluate for the operating point of .noise
alter veval_sel dc = 1
.include input_noise.inc
let decision_gain = $decision_gain_value
let input_rms_mv = noise_output_rms / decision_gain * 1000
let output_rms_mv = noise_output_rms * 1000
let dc_input_rms_mv = noise_input_rms * 1000
print noise_gain decision_gain output_rms_mv dc_input_rms_mv
echo The input-referred noise below is an estimate from .noise, integrated from 1 Hz over the whole output band
echo and referred through the gain at the decision.
print input_rms_mv
.endc
.end
