* rm_colsw: column select pass pair
.subckt rm_colsw BLA BLB SA SB SEL SEL_N VDD VSS
* NMOS only, since a PMOS would not conduct at ss_cold. SEL_N is left unconnected.
* With SEL at VDD each device is in triode at the read current (0.10 to 0.11 V across it at the
* high-range balance, tt and ss_cold), so the bitlines follow SA and SB and load them.
XNA BLA SEL SA VSS sg13_lv_nmos w=0.6u l=0.13u ; BLA 0.38 V at ss_cold, 0.75 V at ff_hot
XNB BLB SEL SB VSS sg13_lv_nmos w=0.6u l=0.13u ; BLB 0.38 V at ss_cold, 0.75 V at ff_hot
.ends rm_colsw
