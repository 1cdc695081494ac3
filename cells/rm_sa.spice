* rm_sa: static preamplifier, latch and injected threshold
.subckt rm_sa SA SB DOUT DOUTB EQ EQ_N LAT LAT_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VPB VPC VDD VSS

* loads
XPDA SA GA VDD VDD sg13_lv_pmos w=2.35u l=2.2u ; long for matching, SA near 0.45 V at ss_cold
XPDB SB GB VDD VDD sg13_lv_pmos w=2.35u l=2.2u ; long for matching, SB near 0.45 V at ss_cold
XPXA SA SB VDD VDD sg13_lv_pmos w=0.65u l=2.2u ; 0.28 of diode, DC gain near 3, so the stage settles within evaluate
XPXB SB SA VDD VDD sg13_lv_pmos w=0.65u l=2.2u ; 0.28 of diode, DC gain near 3, so the stage settles within evaluate

* diode switches, open in latch
XNGA GA LAT_N SA VSS sg13_lv_nmos w=2u l=0.13u ; gate settles at ss_cold
XPGA GA LAT SA VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, PMOS side barely conducts
XNGB GB LAT_N SB VSS sg13_lv_nmos w=2u l=0.13u ; gate settles at ss_cold
XPGB GB LAT SB VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, PMOS side barely conducts

* shunt sources, on the nodes in precharge and evaluate
* They carry about half of the read current, so the loads see only the rest and their mismatch counts for less.
* In the latch each one is parked on VSS, which keeps its stacked mirror from collapsing when a node swings to VDD.
XMSA1 MSA1 VPB VDD VDD sg13_lv_pmos w=24u l=1u ng=24 ; stacked pair, 24 fingers at the reference's finger current
XMSA2 MSA VPB MSA1 VDD sg13_lv_pmos w=24u l=1u ng=24 ; stacked pair, 24 fingers at the reference's finger current
XCSA USA VPC MSA VDD sg13_lv_pmos w=24u l=0.5u ng=24 ; reference current density
XSSA SA LAT USA VDD sg13_lv_pmos w=2u l=0.13u ; 0.2 V drop at ss_cold, where SA gives it little gate drive
XDSA VSS LAT_N USA VDD sg13_lv_pmos w=2u l=0.13u ; parks the shunt in the latch

XMSB1 MSB1 VPB VDD VDD sg13_lv_pmos w=24u l=1u ng=24 ; stacked pair, 24 fingers at the reference's finger current
XMSB2 MSB VPB MSB1 VDD sg13_lv_pmos w=24u l=1u ng=24 ; stacked pair, 24 fingers at the reference's finger current
XCSB USB VPC MSB VDD sg13_lv_pmos w=24u l=0.5u ng=24 ; reference current density
XSSB SB LAT USB VDD sg13_lv_pmos w=2u l=0.13u ; 0.2 V drop at ss_cold, where SB gives it little gate drive
XDSB VSS LAT_N USB VDD sg13_lv_pmos w=2u l=0.13u ; parks the shunt in the latch

* equalize
XNEQ SA EQ SB VSS sg13_lv_nmos w=4u l=0.13u ; clears the latched swing within precharge at ss_cold
XPEQ SA EQ_N SB VDD sg13_lv_pmos w=10u l=0.13u ng=5 ; its charge at turn-off offsets that of XNEQ, so evaluate starts at the precharged common mode
XNEG GA EQ GB VSS sg13_lv_nmos w=1u l=0.13u ; clears the held gates

* latch
XNLA SA SB TAIL VSS sg13_lv_nmos w=4u l=1u ; area for offset, off in evaluate
XNLB SB SA TAIL VSS sg13_lv_nmos w=4u l=1u ; area for offset, off in evaluate
XNT TAIL LAT VSS VSS sg13_lv_nmos w=6u l=0.13u ; fast pull to ground
XPH HEAD LAT_N VDD VDD sg13_lv_pmos w=4u l=0.13u ; low drop for the PMOS pair
XPLA SA SB HEAD VDD sg13_lv_pmos w=6u l=0.3u ; short and wide, so the latch decides within 4 ns at ss, 1.08 V, 85 C
XPLB SB SA HEAD VDD sg13_lv_pmos w=6u l=0.3u ; short and wide, so the latch decides within 4 ns at ss, 1.08 V, 85 C

* injection
* The steering pair sits between mirror and cascode, so both cascodes of both sides stay on SA and SB
* in every mode. The nodes then carry equal capacitance whichever side injects, and the latch's
* common-mode step at SAE leaves no difference behind. Steering charge lands on the cascode source.
* A dumped unit's cascode gate goes to VDD, so the latch swing cannot charge its source node and
* leak that charge back into the next read.
* side A
XMA1 MA1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XIA1 CA1 INJ_A1_N MA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA1 DA1 DUMP_A1_N MA1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA1 DA1 DA1 VSS VSS sg13_lv_nmos w=0.15u l=4u ; holds the mirror drain near its level
XCA1 SA GA1 CA1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XGA1 GA1 DUMP_A1_N VPC VSS sg13_lv_nmos w=0.3u l=0.13u ; cascode gate on VPC while injecting
XHA1 GA1 DUMP_A1_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; cascode off while dumped

XMA2 MA2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XIA2 CA2 INJ_A2_N MA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDA2 DA2 DUMP_A2_N MA2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNA2 DA2 DA2 VSS VSS sg13_lv_nmos w=0.15u l=4u ; holds the mirror drain near its level
XCA2 SA GA2 CA2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XGA2 GA2 DUMP_A2_N VPC VSS sg13_lv_nmos w=0.3u l=0.13u ; cascode gate on VPC while injecting
XHA2 GA2 DUMP_A2_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; cascode off while dumped

* side B
XMB1 MB1 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XIB1 CB1 INJ_B1_N MB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB1 DB1 DUMP_B1_N MB1 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB1 DB1 DB1 VSS VSS sg13_lv_nmos w=0.15u l=4u ; holds the mirror drain near its level
XCB1 SB GB1 CB1 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XGB1 GB1 DUMP_B1_N VPC VSS sg13_lv_nmos w=0.3u l=0.13u ; cascode gate on VPC while injecting
XHB1 GB1 DUMP_B1_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; cascode off while dumped

XMB2 MB2 VPB VDD VDD sg13_lv_pmos w=3u l=2u ng=3 ; three mirror fingers
XIB2 CB2 INJ_B2_N MB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; small drop, small charge
XDB2 DB2 DUMP_B2_N MB2 VDD sg13_lv_pmos w=0.5u l=0.13u ; matches inject switch
XNB2 DB2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=4u ; holds the mirror drain near its level
XCB2 SB GB2 CB2 VDD sg13_lv_pmos w=3u l=0.5u ng=3 ; three cascode fingers
XGB2 GB2 DUMP_B2_N VPC VSS sg13_lv_nmos w=0.3u l=0.13u ; cascode gate on VPC while injecting
XHB2 GB2 DUMP_B2_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; cascode off while dumped

* outputs
* XA is pulled up from SB, so it only rises once SB sits a PMOS threshold above SA, whatever the common mode.
XPOA XA SA SB VDD sg13_lv_pmos w=1u l=0.13u ; fires on the differential
XNOA XA SA VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak hold-down at static level
XRA XA EQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; clears XA in precharge, else XPOA passes its charge into SB
XPYA YA XA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; buffer
XNYA YA XA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; buffer
XPZA DOUT YA VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; drives 20 fF and its wiring
XNZA DOUT YA VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; drives 20 fF and its wiring

XPOB XB SB SA VDD sg13_lv_pmos w=1u l=0.13u ; fires on the differential
XNOB XB SB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak hold-down at static level
XRB XB EQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; clears XB in precharge, else XPOB passes its charge into SA
XPYB YB XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; buffer
XNYB YB XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; buffer
XPZB DOUTB YB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; drives 20 fF and its wiring
XNZB DOUTB YB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; drives 20 fF and its wiring

.ends rm_sa
