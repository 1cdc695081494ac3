* rhombus-mark power: supply current with IREF, reading at 10 MHz
.include ../cells/rm_column.spice
.include readout_dut.inc
.param iref=5u tedge=100p

* one 20 ns read every 100 ns, answers alternating
Vwl0 wl_en0_s 0 PULSE(0 {vdd} 0 {tedge} {tedge} 15n 100n)
Vpre pre_n_s 0 PULSE(0 {vdd} 5n {tedge} {tedge} 15n 100n)
Vsae sae_s 0 PULSE(0 {vdd} 15n {tedge} {tedge} 5n 100n)

* cell 0 input, alternating +-2.5 mV a side between reads
Vga vga0 vg PULSE(-2.5m 2.5m 95n {tedge} {tedge} 100n 200n)
Vgb vg vgb0 PULSE(-2.5m 2.5m 95n {tedge} {tedge} 100n 200n)

.control
set num_threads=1
tran 50p 900n
meas tran supply avg i(vdd) from=100n to=900n
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
