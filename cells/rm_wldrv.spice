* rhombus-mark word-line driver
.subckt rm_wldrv WL_EN WL VDD VSS
XN1 WLB WL_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small input load for the 1 kOhm source
XP1 WLB WL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS width for even edges
XN2 WL WLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 12 fF load, 130 ps edges at ss_cold
XP2 WL WLB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS width for even edges
.ends rm_wldrv
