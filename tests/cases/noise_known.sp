* input-referred noise of an amplifier with a known gain and kT/C output noise
Vg vg 0 0.5
Vga vga vg 0
Vgb vg vgb 0
xread vga vgb amplifier
.subckt amplifier inp inn
Eamp x 0 inp inn 4
Rout x sa 1k
Cout sa 0 1p
Rref sb 0 1m
.ends amplifier
.control
set num_threads=1
.include ../../bench/input_noise.inc
print noise_gain noise_output_rms noise_input_rms
.endc
.end
