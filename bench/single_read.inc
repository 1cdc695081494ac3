* one read from a settled precharge: 5 ns precharge, 10 ns evaluate, 5 ns latch, 100 ps edges
* The row stays on through the latch, as rm_ctrl drives it, so the cell current and the injected
* current leave the latch nodes together when the next read starts.
.param tpre=5n teval=10n tlat=5n tedge=100p
Vpre pre_wave 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd})
Vsae sae_s 0 PWL(0 0 {tpre+teval} 0 {tpre+teval+tedge} {vdd})
Vwl0 wl_en0_s 0 {vdd}

* evaluate held for DC runs by the 0/1 select eval_sel
Veval_sel eval_sel 0 0
Bpre pre_n_s 0 V = max(v(pre_wave), v(eval_sel) * v(vdd))
