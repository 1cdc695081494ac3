* one read from a settled precharge: 5 ns precharge, 10 ns evaluate, 5 ns latch, 100 ps edges
.param tpre=5n teval=10n tlat=5n tedge=100p
Vwl0 wl0_wave 0 PWL(0 {vdd} {tpre+teval} {vdd} {tpre+teval+tedge} 0)
Vpre pre_wave 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd})
Vsae sae_s 0 PWL(0 0 {tpre+teval} 0 {tpre+teval+tedge} {vdd})

* evaluate held for DC runs by the 0/1 select eval_sel
Veval_sel eval_sel 0 0
Bwl0 wl_en0_s 0 V = max(v(wl0_wave), v(eval_sel) * v(vdd))
Bpre pre_n_s 0 V = max(v(pre_wave), v(eval_sel) * v(vdd))
