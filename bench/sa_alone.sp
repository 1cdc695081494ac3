* rm_sa alone: SAE to DOUT decision time for a 10 mV input
.include ../cells/rm_bias.spice
.include ../cells/rm_sactl.spice
.param iref=5u dv=10m tedge=100p

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Riref vdd iref 10meg
Ciref vdd iref 0.2p
xbias iref vg vpb vpc vdd 0 rm_bias
xctl pre_n sae csel_n p_th n_th range eq eq_n lat lat_n sel sel_n inj_a1_n dump_a1_n inj_a2_n dump_a2_n
+ inj_b1_n dump_b1_n inj_b2_n dump_b2_n vdd 0 rm_sactl
xsa sa sb dout doutb eq eq_n lat lat_n inj_a1_n dump_a1_n inj_a2_n dump_a2_n inj_b1_n dump_b1_n
+ inj_b2_n dump_b2_n vpb vpc vdd 0 rm_sa
Cdout dout 0 10f
Cdoutb doutb 0 10f

* cell-like input: a select pair, the mismatched pair at +dV/2 and -dV/2 about VG, a footer and
* the column's pass pair, with the bitline and array wire loads of the column
Vga vga vg PWL(0 {dv/2} 35n {dv/2} {35n+tedge} {-dv/2})
Vgb vg vgb PWL(0 {dv/2} 35n {dv/2} {35n+tedge} {-dv/2})
Rwl wl_s wl 1k
Vwl wl_s 0 {vdd}
XNSA bla wl da 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XNSB blb wl db 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
XNMA da vga tail 0 sg13_lv_nmos w=0.15u l=0.22u mm_ok=0
XNMB db vgb tail 0 sg13_lv_nmos w=0.15u l=0.22u mm_ok=0
XNF tail wl 0 0 sg13_lv_nmos w=0.6u l=0.13u mm_ok=0
XNCA bla sel sa 0 sg13_lv_nmos w=0.6u l=0.13u mm_ok=0
XNCB blb sel sb 0 sg13_lv_nmos w=0.6u l=0.13u mm_ok=0
xcbla bla 0 cparasitic c=8f
xcblb blb 0 cparasitic c=8f
xcsa sa 0 cparasitic c=20f
xcsb sb 0 cparasitic c=20f
xcvg vg 0 cparasitic c=10f

* control inputs through 1 kOhm: a settling precharge, then reads of 1 and 0 at 5 + 10 + 5 ns
Vpre pre_s 0 PWL(0 0 20n 0 {20n+tedge} {vdd} 35n {vdd} {35n+tedge} 0 40n 0 {40n+tedge} {vdd})
Vsae sae_s 0 PWL(0 0 30n 0 {30n+tedge} {vdd} 35n {vdd} {35n+tedge} 0 50n 0 {50n+tedge} {vdd})
Vlow low 0 0
Rpre pre_s pre_n 1k
Rsae sae_s sae 1k
Rcsel low csel_n 1k
Rpth low p_th 1k
Rnth low n_th 1k
Rrange low range 1k

Rhalf_top vdd half 1meg
Rhalf_bottom half 0 1meg

.control
set num_threads=1
tran 20p 55n

* each answer on its own output, timed from SAE at the control block's pin
meas tran sae_one when v(sae)=v(half) rise=1
meas tran sae_zero when v(sae)=v(half) rise=2
meas tran one_at when v(dout)=v(half) rise=1 from=30n to=35n
meas tran zero_at when v(doutb)=v(half) rise=1 from=50n to=55n
meas tran rail find v(vdd) at=30n
meas tran one_wrong find v(doutb) at=34.9n
meas tran zero_wrong find v(dout) at=54.9n
meas tran one_early find v(dout) at=30n
meas tran zero_early find v(doutb) at=50n
let read_ok = 1
if one_wrong > 0.5 * rail
  echo Error: DOUTB rose on a read of 1
  let read_ok = 0
end
if zero_wrong > 0.5 * rail
  echo Error: DOUT rose on a read of 0
  let read_ok = 0
end
if one_early > 0.1 * rail
  echo Error: DOUT was already high when SAE rose
  let read_ok = 0
end
if zero_early > 0.1 * rail
  echo Error: DOUTB was already high when SAE rose
  let read_ok = 0
end
if read_ok = 1
  let one_ns = (one_at - sae_one) * 1e9
  let zero_ns = (zero_at - sae_zero) * 1e9
  let decide_ns = max(one_ns, zero_ns)
  print one_ns zero_ns decide_ns
end
.endc
.end
