* input-referred noise at decision, included inside a .control block
* Needs sources vga and vgb carrying +dV/2 and -dV/2 and the preamplifier outputs xread.sa and xread.sb.
* The output noise is integrated over its whole band and referred back through the DC gain,
* because the static first stage settles well inside the evaluate phase.

alter vga dc = 0.25m
alter vgb dc = 0.25m
op
let noise_out = v(xread.sa) - v(xread.sb)
set noise_plus = $&noise_out
alter vga dc = -0.25m
alter vgb dc = -0.25m
op
let noise_out = v(xread.sa) - v(xread.sb)
set noise_minus = $&noise_out
alter vga dc = 0
alter vga ac = 1
alter vgb dc = 0
setplot const
destroy all

noise v(xread.sa, xread.sb) vga dec 20 1 1e11
let noise_gain = abs($noise_plus - $noise_minus) / 1m
let noise_output_rms = onoise_total
let noise_input_rms = onoise_total / noise_gain
