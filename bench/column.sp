* rhombus-mark column: enrolment and read-back from power-up, rm_ctrl in the loop through d_cosim
.include ../cells/rm_column.spice
.param iref=5u tedge=100p logic_load=10f
.option method=gear

* supply ramps from 0, so VG starts at 0 and the controller's settling wait is exercised
Vdd vdd 0 PWL(0 0 20n {vdd})
Iref vdd iref {iref}
Riref vdd iref 10meg
Ciref vdd iref 0.2p

* The 200 MHz clock reaches only the controller, so it is a digital source. Drawn as an analog
* pulse through 1 kOhm, its 720 edges each cut the analog time step: a scratch run at tt on the CI
* run folder of commit 865ad8d took 51447 time points and 502 s that way, and 28672 points and
* 303 s this way, with the same decision record. Its first rise at 2.57 ns is where that pulse
* crossed VDD/2 through its RC and the bridge's 10 ps.
Vclk_cntl clk_cntl 0 0
aclk clk_cntl d_clk clock_200m
.model clock_200m d_osc(cntl_array=[0 1] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=-5.04
+ rise_delay=1p fall_delay=1p)

* reset, start and range through 1 kOhm
Vrst rst_src 0 PWL(0 0 30n 0 {30n+tedge} {vdd})
Vstart start_src 0 PWL(0 0 40n 0 {40n+tedge} {vdd} 50n {vdd} {50n+tedge} 0)
Vrange range_src 0 {vdd}
Rrst rst_src rst_n 1k
Rstart start_src start 1k
Rrange_sel range_src range_sel 1k
Crst rst_n 0 {logic_load}
Cstart start 0 {logic_load}
Crange range_sel 0 {logic_load}

* controller with its decision record
abench [rst_n start range_sel dout] [d_rst_n d_start d_range_sel d_dout] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_start d_range_sel d_dout] [d_wl_en15 d_wl_en14 d_wl_en13 d_wl_en12 d_wl_en11 d_wl_en10 d_wl_en9 d_wl_en8 d_wl_en7 d_wl_en6 d_wl_en5 d_wl_en4 d_wl_en3 d_wl_en2 d_wl_en1 d_wl_en0 d_csel_n d_pre_n d_sae d_p_th d_n_th d_range d_done] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_cosim.vvp"] delay=100p
amacro [d_wl_en15 d_wl_en14 d_wl_en13 d_wl_en12 d_wl_en11 d_wl_en10 d_wl_en9 d_wl_en8 d_wl_en7 d_wl_en6 d_wl_en5 d_wl_en4 d_wl_en3 d_wl_en2 d_wl_en1 d_wl_en0 d_csel_n d_pre_n d_sae d_p_th d_n_th d_range d_done] [wl_en15_drv wl_en14_drv wl_en13_drv wl_en12_drv wl_en11_drv wl_en10_drv wl_en9_drv wl_en8_drv wl_en7_drv wl_en6_drv wl_en5_drv wl_en4_drv wl_en3_drv wl_en2_drv wl_en1_drv wl_en0_drv csel_n_drv pre_n_drv sae_drv p_th_drv n_th_drv range_drv done_drv] to_macro
.model to_macro dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* macro inputs through their source resistance
Rwl_en15 wl_en15_drv wl_en15 1k
Rwl_en14 wl_en14_drv wl_en14 1k
Rwl_en13 wl_en13_drv wl_en13 1k
Rwl_en12 wl_en12_drv wl_en12 1k
Rwl_en11 wl_en11_drv wl_en11 1k
Rwl_en10 wl_en10_drv wl_en10 1k
Rwl_en9 wl_en9_drv wl_en9 1k
Rwl_en8 wl_en8_drv wl_en8 1k
Rwl_en7 wl_en7_drv wl_en7 1k
Rwl_en6 wl_en6_drv wl_en6 1k
Rwl_en5 wl_en5_drv wl_en5 1k
Rwl_en4 wl_en4_drv wl_en4 1k
Rwl_en3 wl_en3_drv wl_en3 1k
Rwl_en2 wl_en2_drv wl_en2 1k
Rwl_en1 wl_en1_drv wl_en1 1k
Rwl_en0 wl_en0_drv wl_en0 1k
Rcsel_n csel_n_drv csel_n 1k
Rpre_n pre_n_drv pre_n 1k
Rsae sae_drv sae 1k
Rp_th p_th_drv p_th 1k
Rn_th n_th_drv n_th 1k
Rrange range_drv range 1k
Rdone done_drv done 1k
Cdone done 0 {logic_load}

Rhalf_top vdd half 1meg
Rhalf_bottom half 0 1meg

xcol wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12 wl_en13 wl_en14 wl_en15 csel_n pre_n sae p_th n_th range iref dout vdd 0 rm_column

.control
set num_threads=1
tran 100p 1800n
meas tran vg_end find v(xcol.vg) at=1790n
let vg_mv = vg_end * 1000
print vg_mv

* common mode at the start of the first read after the settling wait, against its level when SAE rises
meas tran first_eval when v(pre_n)=v(half) rise=1
meas tran first_sae when v(sae)=v(half) rise=1
let first_start = first_eval + 0.3n
let first_end = first_sae - 0.05n
meas tran first_sa_start find v(xcol.xread.sa) at=$&first_start
meas tran first_sb_start find v(xcol.xread.sb) at=$&first_start
meas tran first_sa_end find v(xcol.xread.sa) at=$&first_end
meas tran first_sb_end find v(xcol.xread.sb) at=$&first_end
let first_cm_mv = 1000 * abs((first_sa_start + first_sb_start - first_sa_end - first_sb_end) / 2)
print first_cm_mv
.endc
.end
