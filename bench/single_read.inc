* one read from a settled precharge: 5 ns precharge, 10 ns evaluate, 5 ns latch, 100 ps edges
.param tpre=5n teval=10n tlat=5n tedge=100p
Vwl0 wl_en0_s 0 PWL(0 {vdd} {tpre+teval} {vdd} {tpre+teval+tedge} 0)
Vpre pre_n_s 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd})
Vsae sae_s 0 PWL(0 0 {tpre+teval} 0 {tpre+teval+tedge} {vdd})
