* read path under test: cell 0 mismatch-free with its gates split, the other 15 cells idle
* Direct Newton did not converge from zero here (at tt, within 1000 iterations; nodes such as the
* idle cells' inner ones are set by leakage alone), so every operating point goes straight to gmin
* stepping, in steps of 2. In scratch runs on the CI run folders of commit 865ad8d (extracted rm_sa),
* eight operating points at the three corners took 3124 iterations against 5324 with the defaults,
* and a whole offset run at ss_cold 35 s instead of 50 s, with the same trip to 1e-8 mV.
.option noopiter gminfactor=2
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Riref vdd iref 10meg
Ciref vdd iref 0.2p
xarray bla blb vg vga0 vgb0 wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12 wl_en13 wl_en14 wl_en15 vdd 0 rm_array mm0=0
xread bla blb vg iref csel_n pre_n sae p_th n_th range dout doutb vdd 0 rm_readout
Cdoutb doutb 0 10f

* logic inputs, each through 1 kOhm
Rwl0 wl_en0_s wl_en0 1k
Rpre pre_n_s pre_n 1k
Rsae sae_s sae 1k
Rcsel csel_n_s csel_n 1k
Rpth p_th_s p_th 1k
Rnth n_th_s n_th 1k
Rrange range_s range 1k
Vidle wl_idle 0 0
Rwl1 wl_idle wl_en1 1k
Rwl2 wl_idle wl_en2 1k
Rwl3 wl_idle wl_en3 1k
Rwl4 wl_idle wl_en4 1k
Rwl5 wl_idle wl_en5 1k
Rwl6 wl_idle wl_en6 1k
Rwl7 wl_idle wl_en7 1k
Rwl8 wl_idle wl_en8 1k
Rwl9 wl_idle wl_en9 1k
Rwl10 wl_idle wl_en10 1k
Rwl11 wl_idle wl_en11 1k
Rwl12 wl_idle wl_en12 1k
Rwl13 wl_idle wl_en13 1k
Rwl14 wl_idle wl_en14 1k
Rwl15 wl_idle wl_en15 1k

* threshold lines, switched from the control block by their 0/1 selects
Vpth_sel p_th_sel 0 0
Vnth_sel n_th_sel 0 0
Vrange_sel range_sel 0 0
Bpth p_th_s 0 V = v(p_th_sel) * v(vdd)
Bnth n_th_s 0 V = v(n_th_sel) * v(vdd)
Brange range_s 0 V = v(range_sel) * v(vdd)
Vcsel csel_n_s 0 0
