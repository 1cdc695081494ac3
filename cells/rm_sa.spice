* rm_sa: static preamplifier, latch and injected threshold
.subckt rm_sa SA SB DOUT DOUTB EQ EQ_N LAT LAT_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VPB VPC VDD VSS

* loads
XPDA SA GA VDD VDD sg13_lv_pmos w=1.9u l=1.5u ; 1 uA/sq keeps SA up at ss_cold
XPDB SB GB VDD VDD sg13_lv_pmos w=1.9u l=1.5u ; 1 uA/sq keeps SB up at ss_cold
XPXA SA SB VDD VDD sg13_lv_pmos w=1.1u l=1.5u ; 0.58 of diode, gain near 6
XPXB SB SA VDD VDD sg13_lv_pmos w=1.1u l=1.5u ; 0.58 of diode, gain near 6

* diode switches, open in latch
XNGA GA LAT_N SA VSS sg13_lv_nmos w=2u l=0.13u ; gate settles at ss_cold
XPGA GA LAT SA VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, PMOS side barely conducts
XNGB GB LAT_N SB VSS sg13_lv_nmos w=2u l=0.13u ; gate settles at ss_cold
XPGB GB LAT SB VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, PMOS side barely conducts

* shunt sources, on the nodes in evaluate only
* They carry 0.6 of the replica current, so the loads see only the rest and their mismatch counts for less.
* Outside evaluate each one is parked on VSS, which keeps its stacked mirror from collapsing when a node swings to VDD.
XMSA1 MSA1 VPB VDD VDD sg13_lv_pmos w=12u l=2u ng=12 ; stacked pair, six fingers of current
XMSA2 MSA VPB MSA1 VDD sg13_lv_pmos w=12u l=2u ng=12 ; stacked pair, six fingers of current
XCSA USA VPC MSA VDD sg13_lv_pmos w=6u l=0.5u ng=6 ; six cascode fingers
XSSA SA LAT VSA VDD sg13_lv_pmos w=0.5u l=0.13u ; small cap on SA
XSTA VSA EQ USA VDD sg13_lv_pmos w=0.5u l=0.13u ; small cap on SA
XDSA VSS LAT_N USA VDD sg13_lv_pmos w=0.5u l=0.13u ; holds USA near SA level
XDTA VSS EQ_N USA VDD sg13_lv_pmos w=0.5u l=0.13u ; holds USA near SA level

XMSB1 MSB1 VPB VDD VDD sg13_lv_pmos w=12u l=2u ng=12 ; stacked pair, six fingers of current
XMSB2 MSB VPB MSB1 VDD sg13_lv_pmos w=12u l=2u ng=12 ; stacked pair, six fingers of current
XCSB USB VPC MSB VDD sg13_lv_pmos w=6u l=0.5u ng=6 ; six cascode fingers
XSSB SB LAT VSB VDD sg13_lv_pmos w=0.5u l=0.13u ; small cap on SB
XSTB VSB EQ USB VDD sg13_lv_pmos w=0.5u l=0.13u ; small cap on SB
XDSB VSS LAT_N USB VDD sg13_lv_pmos w=0.5u l=0.13u ; holds USB near SB level
XDTB VSS EQ_N USB VDD sg13_lv_pmos w=0.5u l=0.13u ; holds USB near SB level

* precharge diodes
* They take the shunt's share while it is parked, so that precharge settles at the evaluate level.
XPPA SA GPA VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; 1.5 times the loads, short for small gate cap
XNPA GPA EQ SA VSS sg13_lv_nmos w=1u l=0.13u ; gate follows SA within precharge
XQPA GPA EQ_N SA VDD sg13_lv_pmos w=1u l=0.13u ; gate follows SA within precharge
XRPA GPA EQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, parks the gate at VDD
XPPB SB GPB VDD VDD sg13_lv_pmos w=1.5u l=0.5u ; 1.5 times the loads, short for small gate cap
XNPB GPB EQ SB VSS sg13_lv_nmos w=1u l=0.13u ; gate follows SB within precharge
XQPB GPB EQ_N SB VDD sg13_lv_pmos w=1u l=0.13u ; gate follows SB within precharge
XRPB GPB EQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, parks the gate at VDD

* equalize
XNEQ SA EQ SB VSS sg13_lv_nmos w=1u l=0.13u ; conducts at the ss_cold level
XPEQ SA EQ_N SB VDD sg13_lv_pmos w=1u l=0.13u ; conducts at the ff_hot level
XNEG GA EQ GB VSS sg13_lv_nmos w=1u l=0.13u ; clears the held gates

* latch
XNLA SA SB TAIL VSS sg13_lv_nmos w=4u l=1u ; area for offset, off in evaluate
XNLB SB SA TAIL VSS sg13_lv_nmos w=4u l=1u ; area for offset, off in evaluate
XNT TAIL LAT VSS VSS sg13_lv_nmos w=4u l=0.13u ; fast pull to ground
XPH HEAD LAT_N VDD VDD sg13_lv_pmos w=2u l=0.13u ; low drop for the PMOS pair
XPLA SA SB HEAD VDD sg13_lv_pmos w=2u l=0.5u ; restores the high side, area for offset
XPLB SB SA HEAD VDD sg13_lv_pmos w=2u l=0.5u ; restores the high side, area for offset

* injection, side A
XMA1 MA1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCA1 UA1 VPC MA1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIA1 SA INJ_A1_N UA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA1 DA1 DUMP_A1_N UA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA1 DA1 DA1 VSS VSS sg13_lv_nmos w=0.15u l=4u ; 0.69 V at 1.5 uA, tt level

XMA2 MA2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCA2 UA2 VPC MA2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIA2 SA INJ_A2_N UA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA2 DA2 DUMP_A2_N UA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA2 DA2 DA2 VSS VSS sg13_lv_nmos w=0.15u l=4u ; 0.69 V at 1.5 uA, tt level

* injection, side B
XMB1 MB1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCB1 UB1 VPC MB1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIB1 SB INJ_B1_N UB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB1 DB1 DUMP_B1_N UB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB1 DB1 DB1 VSS VSS sg13_lv_nmos w=0.15u l=4u ; 0.69 V at 1.5 uA, tt level

XMB2 MB2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XCB2 UB2 VPC MB2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XIB2 SB INJ_B2_N UB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB2 DB2 DUMP_B2_N UB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB2 DB2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=4u ; 0.69 V at 1.5 uA, tt level

* outputs
* XA is pulled up from SB, so it only rises once SB sits a PMOS threshold above SA, whatever the common mode.
XPOA XA SA SB VDD sg13_lv_pmos w=0.5u l=0.13u ; fires on the differential
XNOA XA SA VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak hold-down at static level
XPYA YA XA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; buffer
XNYA YA XA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; buffer
XPZA DOUT YA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives 20 fF
XNZA DOUT YA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; drives 20 fF

XPOB XB SB SA VDD sg13_lv_pmos w=0.5u l=0.13u ; fires on the differential
XNOB XB SB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak hold-down at static level
XPYB YB XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; buffer
XNYB YB XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; buffer
XPZB DOUTB YB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives 20 fF
XNZB DOUTB YB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; drives 20 fF

.ends rm_sa
