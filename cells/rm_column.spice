* rhombus-mark column: leaf blocks joined, with estimated wire loads
.include rm_cell.spice
.include rm_wldrv.spice
.include rm_colsw.spice
.include rm_sa.spice
.include rm_sactl.spice
.include rm_bias.spice

* bias, column switch, amplifier and its gate lines
.subckt rm_readout BLA BLB VG IREF CSEL_N PRE_N SAE P_TH N_TH RANGE DOUT DOUTB VDD VSS
xbias IREF VG VPB VPC VDD VSS rm_bias
xctl PRE_N SAE CSEL_N P_TH N_TH RANGE EQ EQ_N LAT LAT_N SEL SEL_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VDD VSS rm_sactl
xsw BLA BLB SA SB SEL SEL_N VDD VSS rm_colsw
xsa SA SB DOUT DOUTB EQ EQ_N LAT LAT_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VPB VPC VDD VSS rm_sa

* wire loads outside the drawn amplifier, whose own wiring comes from its extraction
* SA and SB see the 15 idle switches of the other columns and a run across the array, VPB and VPC
* the run from the bias, the gate lines the run from rm_sactl, and DOUT the run to the controller.
xcsa SA VSS cparasitic c=20f
xcsb SB VSS cparasitic c=20f
xcvpb VPB VSS cparasitic c=15f
xcvpc VPC VSS cparasitic c=15f
xceq EQ VSS cparasitic c=5f
xceq_n EQ_N VSS cparasitic c=5f
xclat LAT VSS cparasitic c=5f
xclat_n LAT_N VSS cparasitic c=5f
xcsel SEL VSS cparasitic c=5f
xcsel_n SEL_N VSS cparasitic c=5f
xcinj_a1_n INJ_A1_N VSS cparasitic c=5f
xcdump_a1_n DUMP_A1_N VSS cparasitic c=5f
xcinj_a2_n INJ_A2_N VSS cparasitic c=5f
xcdump_a2_n DUMP_A2_N VSS cparasitic c=5f
xcinj_b1_n INJ_B1_N VSS cparasitic c=5f
xcdump_b1_n DUMP_B1_N VSS cparasitic c=5f
xcinj_b2_n INJ_B2_N VSS cparasitic c=5f
xcdump_b2_n DUMP_B2_N VSS cparasitic c=5f
xcdout DOUT VSS cparasitic c=10f
.ends rm_readout

* 16 cells on one bitline pair with their word-line drivers
* Cell 0 has its own gate nets and mismatch switch, so that benches can read it as a mismatch-free cell.
.subckt rm_array BLA BLB VG VGA0 VGB0 WL_EN0 WL_EN1 WL_EN2 WL_EN3 WL_EN4 WL_EN5 WL_EN6 WL_EN7 WL_EN8 WL_EN9 WL_EN10 WL_EN11 WL_EN12 WL_EN13 WL_EN14 WL_EN15 VDD VSS mm0=1
xdrv0 WL_EN0 WL0 VDD VSS rm_wldrv
xdrv1 WL_EN1 WL1 VDD VSS rm_wldrv
xdrv2 WL_EN2 WL2 VDD VSS rm_wldrv
xdrv3 WL_EN3 WL3 VDD VSS rm_wldrv
xdrv4 WL_EN4 WL4 VDD VSS rm_wldrv
xdrv5 WL_EN5 WL5 VDD VSS rm_wldrv
xdrv6 WL_EN6 WL6 VDD VSS rm_wldrv
xdrv7 WL_EN7 WL7 VDD VSS rm_wldrv
xdrv8 WL_EN8 WL8 VDD VSS rm_wldrv
xdrv9 WL_EN9 WL9 VDD VSS rm_wldrv
xdrv10 WL_EN10 WL10 VDD VSS rm_wldrv
xdrv11 WL_EN11 WL11 VDD VSS rm_wldrv
xdrv12 WL_EN12 WL12 VDD VSS rm_wldrv
xdrv13 WL_EN13 WL13 VDD VSS rm_wldrv
xdrv14 WL_EN14 WL14 VDD VSS rm_wldrv
xdrv15 WL_EN15 WL15 VDD VSS rm_wldrv
xcell0 BLA BLB WL0 VGA0 VGB0 VSS rm_cell mm={mm0}
xcell1 BLA BLB WL1 VG VG VSS rm_cell
xcell2 BLA BLB WL2 VG VG VSS rm_cell
xcell3 BLA BLB WL3 VG VG VSS rm_cell
xcell4 BLA BLB WL4 VG VG VSS rm_cell
xcell5 BLA BLB WL5 VG VG VSS rm_cell
xcell6 BLA BLB WL6 VG VG VSS rm_cell
xcell7 BLA BLB WL7 VG VG VSS rm_cell
xcell8 BLA BLB WL8 VG VG VSS rm_cell
xcell9 BLA BLB WL9 VG VG VSS rm_cell
xcell10 BLA BLB WL10 VG VG VSS rm_cell
xcell11 BLA BLB WL11 VG VG VSS rm_cell
xcell12 BLA BLB WL12 VG VG VSS rm_cell
xcell13 BLA BLB WL13 VG VG VSS rm_cell
xcell14 BLA BLB WL14 VG VG VSS rm_cell
xcell15 BLA BLB WL15 VG VG VSS rm_cell

* wire loads, about 30 um of bitline and gate line
xcbla BLA VSS cparasitic c=8f
xcblb BLB VSS cparasitic c=8f
xcvg VG VSS cparasitic c=10f
xcwl0 WL0 VSS cparasitic c=3f
xcwl1 WL1 VSS cparasitic c=3f
xcwl2 WL2 VSS cparasitic c=3f
xcwl3 WL3 VSS cparasitic c=3f
xcwl4 WL4 VSS cparasitic c=3f
xcwl5 WL5 VSS cparasitic c=3f
xcwl6 WL6 VSS cparasitic c=3f
xcwl7 WL7 VSS cparasitic c=3f
xcwl8 WL8 VSS cparasitic c=3f
xcwl9 WL9 VSS cparasitic c=3f
xcwl10 WL10 VSS cparasitic c=3f
xcwl11 WL11 VSS cparasitic c=3f
xcwl12 WL12 VSS cparasitic c=3f
xcwl13 WL13 VSS cparasitic c=3f
xcwl14 WL14 VSS cparasitic c=3f
xcwl15 WL15 VSS cparasitic c=3f
.ends rm_array

* the macro
.subckt rm_column WL_EN0 WL_EN1 WL_EN2 WL_EN3 WL_EN4 WL_EN5 WL_EN6 WL_EN7 WL_EN8 WL_EN9 WL_EN10 WL_EN11 WL_EN12 WL_EN13 WL_EN14 WL_EN15 CSEL_N PRE_N SAE P_TH N_TH RANGE IREF DOUT VDD VSS
xarray BLA BLB VG VG VG WL_EN0 WL_EN1 WL_EN2 WL_EN3 WL_EN4 WL_EN5 WL_EN6 WL_EN7 WL_EN8 WL_EN9 WL_EN10 WL_EN11 WL_EN12 WL_EN13 WL_EN14 WL_EN15 VDD VSS rm_array
xread BLA BLB VG IREF CSEL_N PRE_N SAE P_TH N_TH RANGE DOUT DOUTB VDD VSS rm_readout
.ends rm_column
