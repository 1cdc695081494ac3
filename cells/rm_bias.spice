* rhombus-mark bias: VG from IREF, injection reference VPB and VPC
.subckt rm_bias IREF VG VPB VPC VDD VSS

* VG diode, three strings of three
XSD IREF VDD DD VSS sg13_lv_nmos w=0.3u l=0.13u $ cell select
XMD11 DD IREF D12 VSS sg13_lv_nmos w=0.3u l=0.13u $ short diode, cell current falls with temperature
XMD12 D12 IREF D13 VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array, VG mismatch 7 mV
XMD13 D13 IREF SD VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD21 DD IREF D22 VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD22 D22 IREF D23 VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD23 D23 IREF SD VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD31 DD IREF D32 VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD32 D32 IREF D33 VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XMD33 D33 IREF SD VSS sg13_lv_nmos w=0.3u l=0.13u $ 3x3 array
XFD SD VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the cell footer, one side's current
XRG IREF VG VSS rppd w=0.5u l=19u $ 10 kOhm, filter with the bypass
XCG VG VSS cap_cmim w=16u l=16u $ 0.38 pF, settles inside the 64-cycle wait

* replica read current, three strings of three cell devices
XSR VPB VDD DR VSS sg13_lv_nmos w=0.3u l=0.13u $ cell select
XMR11 DR VG R12 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device, 3x3 array for 7 mV mismatch
XMR12 R12 VG R13 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR13 R13 VG SR VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR21 DR VG R22 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR22 R22 VG R23 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR23 R23 VG SR VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR31 DR VG R32 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR32 R32 VG R33 VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XMR33 R33 VG SR VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device
XFR SR VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half footer

* PMOS reference, wide-swing cascode
XPM XR VPB VDD VDD sg13_lv_pmos w=51u l=2u ng=51 $ 51 mirror fingers, a unit of 3 carries I_rep/17, centres the extracted t over corners and mismatch
XPC VPB VPC XR VDD sg13_lv_pmos w=51u l=0.5u ng=51 $ 51 cascode fingers

* cascode gate
XSC VPC VDD DC VSS sg13_lv_nmos w=0.3u l=0.13u $ cell select
XMC DC VG SC VSS sg13_lv_nmos w=0.15u l=0.22u $ cell device, mismatch only moves VPC
XFC SC VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half footer
XPD VPC VPC VDD VDD sg13_lv_pmos w=4u l=2u ng=4 $ 4 mirror fingers, mirror keeps 0.2 V across it
.ends rm_bias
