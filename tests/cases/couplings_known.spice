* rm_sa as an extraction would write it, with made-up couplings of known sums
* clocked to inner: 1.5f + 0.25f + 2e-16 + 0.05f = 2.0 fF, HEAD to cascode sources 1.5 fF of it
* GA to GB: 3 fF + 4e-15 = 7 fF; SA 10 fF in all, SB 12 fF
.subckt rm_sa SA SB DOUT LAT LAT_N EQ EQ_N VPB VPC VDD VSS
X0 ca1 ga1 SA VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=1u l=0.5u
X1 cb2 gb2 SB VDD sg13_lv_pmos w=1u l=0.5u
X2 SB SA head VDD sg13_lv_pmos w=2u l=0.5u
X3 tail LAT VSS VSS sg13_lv_nmos w=2u l=0.13u
X4 ma1 VPB VDD VDD sg13_lv_pmos w=1u l=2u
X5 da2 da2 VSS VSS sg13_lv_nmos w=0.15u l=4u
X6 ga2 LAT_N VPC VSS sg13_lv_nmos w=0.15u l=0.13u
X7 gb1 EQ mb2 VDD sg13_lv_pmos w=0.15u l=0.13u
X8 ca2 EQ_N cb1 VDD sg13_lv_pmos w=1u l=0.13u
X9 db1 ma2 mb1 VDD sg13_lv_pmos w=1u l=0.13u
X10 db2 da1 DOUT VDD sg13_lv_pmos w=1u l=0.13u
Cw0 head ca1 1.5f
Cw1 LAT ma1 0.25f
Cw2 da2 EQ 2e-16
Cw3 gb2 LAT_N 0.05f
Cw4 ga1 gb1 3f
Cw5 gb2 ga2 4e-15
Cw6 SA VSS 6f
Cw7 SB VSS 8e-15
Cw8 VDD SA 4f
Cw9 SB VDD 4f
Cw10 head VDD 9f
.ends rm_sa
