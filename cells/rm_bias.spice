* rhombus-mark bias: VG from IREF, injection reference VPB and VPC
* VG and the read replica are series-parallel arrays of unit devices. An array of m strings of n
* units has m/n times the unit's W/L, and it averages the units' mismatch over m*n devices.

* one VG diode string: eight units in series, gates on the string's top
.subckt rm_bias_diode D G S VSS
XM1 D G N1 VSS sg13_lv_nmos w=0.3u l=0.13u $ short unit, cell current falls with temperature
XM2 N1 G N2 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM3 N2 G N3 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM4 N3 G N4 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM5 N4 G N5 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM6 N5 G N6 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM7 N6 G N7 VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
XM8 N7 G S VSS sg13_lv_nmos w=0.3u l=0.13u $ unit
.ends rm_bias_diode

* one read replica string: six cell devices in series on VG
.subckt rm_bias_replica D G S VSS
XM1 D G N1 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XM2 N1 G N2 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XM3 N2 G N3 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XM4 N3 G N4 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XM5 N4 G N5 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XM6 N5 G S VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
.ends rm_bias_replica

.subckt rm_bias IREF VG VPB VPC VDD VSS

* VG diode, eight strings of eight: VG mismatch 2.5 mV, 0.8 % of t
XSD IREF VDD DD VSS sg13_lv_nmos w=0.3u l=0.13u $ cell select
XD1 DD IREF SD VSS rm_bias_diode
XD2 DD IREF SD VSS rm_bias_diode
XD3 DD IREF SD VSS rm_bias_diode
XD4 DD IREF SD VSS rm_bias_diode
XD5 DD IREF SD VSS rm_bias_diode
XD6 DD IREF SD VSS rm_bias_diode
XD7 DD IREF SD VSS rm_bias_diode
XD8 DD IREF SD VSS rm_bias_diode
XFD SD VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the cell footer, one side's current
XRG IREF VG VSS rppd w=0.5u l=19u $ 10 kOhm, filter with the bypass
XCG VG VSS cap_cmim w=16u l=16u $ 0.38 pF, settles inside the 64-cycle wait

* replica read current, 24 strings of six cell devices: 144 devices average the mismatch to about
* 1.5 % of t. I_rep is about 2.9 times the cell's side current, and the reference grows with it.
* The footer stays that of one cell side, so at 2.9 times its current its drop falls as VDD rises,
* and I_rep rises with VDD as the cell's current does through its drain: t spans 19 % over the
* corners and crossings, against 29 % with twelve strings of twelve and 27 % with select and footer
* scaled to the current. The select is scaled, so the replica's drain keeps 0.34 V at ss, 1.08 V, -20 C.
XSR VPB VDD DR VSS sg13_lv_nmos w=0.9u l=0.13u $ one side's select scaled to I_rep, drain above 0.3 V
XR1 DR VG SR VSS rm_bias_replica
XR2 DR VG SR VSS rm_bias_replica
XR3 DR VG SR VSS rm_bias_replica
XR4 DR VG SR VSS rm_bias_replica
XR5 DR VG SR VSS rm_bias_replica
XR6 DR VG SR VSS rm_bias_replica
XR7 DR VG SR VSS rm_bias_replica
XR8 DR VG SR VSS rm_bias_replica
XR9 DR VG SR VSS rm_bias_replica
XR10 DR VG SR VSS rm_bias_replica
XR11 DR VG SR VSS rm_bias_replica
XR12 DR VG SR VSS rm_bias_replica
XR13 DR VG SR VSS rm_bias_replica
XR14 DR VG SR VSS rm_bias_replica
XR15 DR VG SR VSS rm_bias_replica
XR16 DR VG SR VSS rm_bias_replica
XR17 DR VG SR VSS rm_bias_replica
XR18 DR VG SR VSS rm_bias_replica
XR19 DR VG SR VSS rm_bias_replica
XR20 DR VG SR VSS rm_bias_replica
XR21 DR VG SR VSS rm_bias_replica
XR22 DR VG SR VSS rm_bias_replica
XR23 DR VG SR VSS rm_bias_replica
XR24 DR VG SR VSS rm_bias_replica
XFR SR VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one side's footer, its drop tracks the cell's supply dependence

* PMOS reference, wide-swing cascode
XPM XR VPB VDD VDD sg13_lv_pmos w=141u l=2u ng=141 $ 141 mirror fingers: a unit of 3 carries 3/141 of I_rep, static t centred over corners
XPC VPB VPC XR VDD sg13_lv_pmos w=141u l=0.5u ng=141 $ 141 cascode fingers

* cascode gate
XSC VPC VDD DC VSS sg13_lv_nmos w=0.3u l=0.13u $ cell select
XMC DC VG SC VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device, mismatch only moves VPC
XFC SC VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half footer
XPD VPC VPC VDD VDD sg13_lv_pmos w=4u l=2u ng=4 $ 4 mirror fingers, mirror keeps 0.2 V across it
.ends rm_bias
