* rhombus-mark cell, one mismatched NMOS pair
.subckt rm_cell BLA BLB WL VGA VGB VSS mm=1
XMSA BLA WL DA VSS sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm} $ select, pair stays saturated with BL at 0.35 V
XMSB BLB WL DB VSS sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm} $ select, pair stays saturated with BL at 0.35 V
XMA DA VGA S VSS sg13_lv_nmos w=0.15u l=0.22u mm_ok={mm} $ minimum area for 30 mV pair sigma
XMB DB VGB S VSS sg13_lv_nmos w=0.15u l=0.22u mm_ok={mm} $ minimum area for 30 mV pair sigma
XMF S WL VSS VSS sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm} $ footer, both sides' current, small drop
.ends rm_cell
