* rm_colsw: column select pass pair
.subckt rm_colsw BLA BLB SA SB SEL SEL_N VDD VSS
XNA BLA SEL SA VSS sg13_lv_nmos w=1u l=0.13u ; carries read current at ss_cold
XNB BLB SEL SB VSS sg13_lv_nmos w=1u l=0.13u ; carries read current at ss_cold
XPA BLA SEL_N SA VDD sg13_lv_pmos w=1u l=0.13u ; helps at ff_hot level
XPB BLB SEL_N SB VDD sg13_lv_pmos w=1u l=0.13u ; helps at ff_hot level
.ends rm_colsw
