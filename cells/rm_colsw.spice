* rm_colsw: column select pass pair
.subckt rm_colsw BLA BLB SA SB SEL SEL_N VDD VSS
* NMOS only. With SEL at VDD each device sits in saturation at the read current and hides the bitline cap from SA/SB.
* A PMOS in parallel would short that out, and at ss_cold it would not conduct anyway. SEL_N is left unconnected.
XNA BLA SEL SA VSS sg13_lv_nmos w=0.6u l=0.13u ; BLA 0.38 V at ss_cold, 0.75 V at ff_hot
XNB BLB SEL SB VSS sg13_lv_nmos w=0.6u l=0.13u ; BLB 0.38 V at ss_cold, 0.75 V at ff_hot
.ends rm_colsw
