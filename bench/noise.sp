* rhombus-mark noise: input-referred noise at decision, an estimate from .noise at the evaluate point
.include ../cells/rm_column.spice
.include readout_dut.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG
Vga vga0 vg 0
Vgb vg vgb0 0

* held in evaluate: row on, equalize off, latch off
Vwl0 wl_en0_s 0 {vdd}
Vpre pre_n_s 0 {vdd}
Vsae sae_s 0 0

.control
set num_threads=1
.include input_noise.inc
let input_rms_mv = noise_input_rms * 1000
let output_rms_mv = noise_output_rms * 1000
print noise_gain output_rms_mv
echo The input-referred noise below is an estimate from .noise, integrated from 1 Hz over the whole output band.
print input_rms_mv
.endc
.end
