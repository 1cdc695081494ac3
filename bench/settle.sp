* rhombus-mark settling of the bias and of a switched-on source within rm_ctrl's waits
* Power-up: the supply steps on at 0 with every node at 0, the column selected, row 0 on and the
* macro held in precharge, as rm_ctrl holds it through its 64-cycle (320 ns) wait after start. VG,
* VPB and VPC are read at 320 ns, counted from the supply step and so without the reset and start
* time, against their level at 2.3 us.
* Switch: at 2.5 us the high-range p threshold is selected, and the cascode gate of unit A2 is read
* against VPC after rm_ctrl's 40-cycle (200 ns) wait before a pass.
* Figures, each an error in mV: vg_err_mv, vpb_err_mv, vpc_err_mv at the end of the power-up wait,
* gate_err_mv of the switched-on unit's cascode gate at the end of the switch wait.
.include ../cells/rm_column.spice
.param iref=5u tsw=2.5u tedge=100p
.option method=gear

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Riref vdd iref 10meg
Ciref vdd iref 0.2p
xarray bla blb vg vg vg wl_en0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 rm_array mm0=0
xread bla blb vg iref 0 0 0 p_th 0 range dout doutb vdd 0 rm_readout
Cdoutb doutb 0 10f
* row 0 on, column selected, PRE_N and SAE low: held in precharge
Rwl0 vdd wl_en0 1k
* the select steps from no threshold to the high-range p threshold through 1 kOhm
Vsel sel 0 PWL(0 0 {tsw} 0 {tsw+tedge} 1)
Bsel sel_s 0 V = v(sel) * v(vdd)
Rpth sel_s p_th 1k
Rrange sel_s range 1k

.control
set num_threads=1
tran 1n 2.75u uic
meas tran vg_wait find v(vg) at=320n
meas tran vg_end find v(vg) at=2.3u
meas tran vpb_wait find v(xread.vpb) at=320n
meas tran vpb_end find v(xread.vpb) at=2.3u
meas tran vpc_wait find v(xread.vpc) at=320n
meas tran vpc_end find v(xread.vpc) at=2.3u
meas tran gate_wait find v(xread.xsa.ga2) at=2.7u
meas tran vpc_switch find v(xread.vpc) at=2.7u
let vg_err_mv = abs(vg_wait - vg_end) * 1000
let vpb_err_mv = abs(vpb_wait - vpb_end) * 1000
let vpc_err_mv = abs(vpc_wait - vpc_end) * 1000
let gate_err_mv = abs(gate_wait - vpc_switch) * 1000
print vg_err_mv vpb_err_mv vpc_err_mv gate_err_mv
.endc
.end
