* rhombus-mark read: three reads of opposite answers, timed on the output that leaves its precharge level
.include ../cells/rm_column.spice
.include readout_dut.inc
.param iref=5u tedge=100p dv=5m

* SAE crosses half supply sae_delay after the phase edge, the controller's clock to SAE budget, which
* STA times at half supply too. Its fall stays on the edge with PRE_N, since both leave like flops
* there. Delaying it too would hold the latch against the equalize.
.param sae_delay=0.5n

* first precharge long enough to settle, then reads of 0, 1 and 0 at 5 + 10 + 5 ns, the row on throughout
Vwl0 wl_en0_s 0 {vdd}
Vpre pre_wave 0 PWL(0 0 30n 0 {30n+tedge} {vdd} 45n {vdd} {45n+tedge} 0 50n 0 {50n+tedge} {vdd}
+ 65n {vdd} {65n+tedge} 0 70n 0 {70n+tedge} {vdd} 85n {vdd} {85n+tedge} 0)
Vsae sae_s 0 PWL(0 0 {40n+sae_delay-tedge/2} 0 {40n+sae_delay+tedge/2} {vdd} 45n {vdd} {45n+tedge} 0
+ {60n+sae_delay-tedge/2} 0 {60n+sae_delay+tedge/2} {vdd} 65n {vdd} {65n+tedge} 0
+ {80n+sae_delay-tedge/2} 0 {80n+sae_delay+tedge/2} {vdd} 85n {vdd} {85n+tedge} 0)
Veval_sel eval_sel 0 0
Bpre pre_n_s 0 V = max(v(pre_wave), v(eval_sel) * v(vdd))
* cell 0 input, +dV/2 and -dV/2 about VG, answer 0 then 1 then 0
Vga vga0 vg PWL(0 {-dv/2} 45n {-dv/2} {45n+tedge} {dv/2} 65n {dv/2} {65n+tedge} {-dv/2})
Vgb vg vgb0 PWL(0 {-dv/2} 45n {-dv/2} {45n+tedge} {dv/2} 65n {dv/2} {65n+tedge} {-dv/2})

Rhalf_top vdd half 1meg
Rhalf_bottom half 0 1meg

.control
set num_threads=1
tran 20p 86n

* common mode at the start of evaluate, after a latched 0 and a latched 1
meas tran cm_two_a find v(xread.sa) at=50.3n
meas tran cm_two_b find v(xread.sb) at=50.3n
meas tran cm_three_a find v(xread.sa) at=70.3n
meas tran cm_three_b find v(xread.sb) at=70.3n
set cm_two_value = $&cm_two_a
set cm_two_b_value = $&cm_two_b
set cm_three_value = $&cm_three_a
set cm_three_b_value = $&cm_three_b

* each answer on its own output, which must still sit low when SAE rises at the macro pin
meas tran rail find v(vdd) at=60n
meas tran sae_one_at when v(sae)=v(half) rise=1 from=60n to=65n
meas tran sae_zero_at when v(sae)=v(half) rise=1 from=80n to=85n
meas tran dout_at_sae find v(dout) at=$&sae_one_at
meas tran doutb_at_sae find v(doutb) at=$&sae_zero_at
meas tran one_at when v(dout)=v(half) rise=1 from=60n to=85n
meas tran zero_at when v(doutb)=v(half) rise=1 from=80n to=86n
meas tran one_wrong find v(doutb) at=64.5n
meas tran zero_wrong find v(dout) at=84.5n
let one_ns = (one_at - 45n) * 1e9 + 0.5
let zero_ns = (zero_at - 65n) * 1e9 + 0.5
let read_ok = 1
if dout_at_sae > 0.1 * rail
  echo Error: DOUT was already high when SAE rose
  let read_ok = 0
end
if doutb_at_sae > 0.1 * rail
  echo Error: DOUTB was already high when SAE rose
  let read_ok = 0
end
if one_wrong > 0.5 * rail
  echo Error: DOUTB rose on a read of 1
  let read_ok = 0
end
if zero_wrong > 0.5 * rail
  echo Error: DOUT rose on a read of 0
  let read_ok = 0
end
if read_ok = 1
  let cycle_ns = max(one_ns, zero_ns)
  let sae_to_dout_ns = max(one_at - sae_one_at, zero_at - sae_zero_at) * 1e9
  print one_ns zero_ns cycle_ns sae_to_dout_ns
end

* against the level of a held evaluate at the same input
alter veval_sel dc = 1
op
let cm_held = (v(xread.sa) + v(xread.sb)) / 2
let cm_mv = 1000 * max(abs(($cm_two_value + $cm_two_b_value) / 2 - cm_held), abs(($cm_three_value + $cm_three_b_value) / 2 - cm_held))
print cm_mv
.endc
.end
