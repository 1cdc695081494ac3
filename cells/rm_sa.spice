* rm_sa: static preamplifier and latch with injected threshold
.subckt rm_sa SA SB DOUT DOUTB EQ EQ_N LAT LAT_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VPB VPC VDD VSS

* loads
XPDA SA GA VDD VDD sg13_lv_pmos w=2u l=1u ; headroom at ss_cold, area for match
XPDB SB GB VDD VDD sg13_lv_pmos w=2u l=1u ; headroom at ss_cold, area for match
XPXA SA SB VDD VDD sg13_lv_pmos w=1.5u l=1u ; 3/4 of diode sets gain
XPXB SB SA VDD VDD sg13_lv_pmos w=1.5u l=1u ; 3/4 of diode sets gain

* diode switches, open in latch
XNGA GA LAT_N SA VSS sg13_lv_nmos w=0.3u l=0.13u ; gate charge only
XPGA GA LAT SA VDD sg13_lv_pmos w=0.3u l=0.13u ; gate charge only
XNGB GB LAT_N SB VSS sg13_lv_nmos w=0.3u l=0.13u ; gate charge only
XPGB GB LAT SB VDD sg13_lv_pmos w=0.3u l=0.13u ; gate charge only

* equalize
XNEQ SA EQ SB VSS sg13_lv_nmos w=0.6u l=0.13u ; conducts at ss_cold level
XPEQ SA EQ_N SB VDD sg13_lv_pmos w=0.6u l=0.13u ; cancels nmos charge

* latch
XNLA SA SB TAIL VSS sg13_lv_nmos w=1u l=0.5u ; area for offset behind gain
XNLB SB SA TAIL VSS sg13_lv_nmos w=1u l=0.5u ; area for offset behind gain
XNT TAIL LAT VSS VSS sg13_lv_nmos w=2u l=0.13u ; fast pull to ground

* injection, side A
XMA1 MA1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCA1 UA1 VPC MA1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIA1 SA INJ_A1_N UA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA1 DA1 DUMP_A1_N UA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA1 DA1 DA1 VSS VSS sg13_lv_nmos w=0.15u l=2.5u ; near static level at tt

XMA2 MA2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCA2 UA2 VPC MA2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIA2 SA INJ_A2_N UA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA2 DA2 DUMP_A2_N UA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA2 DA2 DA2 VSS VSS sg13_lv_nmos w=0.15u l=2.5u ; near static level at tt

* injection, side B
XMB1 MB1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCB1 UB1 VPC MB1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIB1 SB INJ_B1_N UB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB1 DB1 DUMP_B1_N UB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB1 DB1 DB1 VSS VSS sg13_lv_nmos w=0.15u l=2.5u ; near static level at tt

XMB2 MB2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCB2 UB2 VPC MB2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIB2 SB INJ_B2_N UB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB2 DB2 DUMP_B2_N UB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB2 DB2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=2.5u ; near static level at tt

* outputs
XPOA XA SA VDD VDD sg13_lv_pmos w=0.15u l=1u ; weak, low switching point
XNOA XA SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds XA low at static level
XPYA YA XA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; buffer
XNYA YA XA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; buffer
XPZA DOUT YA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives 20 fF
XNZA DOUT YA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; drives 20 fF

XPOB XB SB VDD VDD sg13_lv_pmos w=0.15u l=1u ; weak, low switching point
XNOB XB SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds XB low at static level
XPYB YB XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; buffer
XNYB YB XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; buffer
XPZB DOUTB YB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives 20 fF
XNZB DOUTB YB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; drives 20 fF

.ends rm_sa
