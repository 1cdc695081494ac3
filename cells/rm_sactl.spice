* rm_sactl: read phase and threshold decode for rm_sa
.subckt rm_sactl PRE_N SAE CSEL_N P_TH N_TH RANGE EQ EQ_N LAT LAT_N SEL SEL_N INJ_A1_N DUMP_A1_N INJ_A2_N DUMP_A2_N INJ_B1_N DUMP_B1_N INJ_B2_N DUMP_B2_N VDD VSS

* input buffers
XPPRE1 PRE1 PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; light load on input
XNPRE1 PRE1 PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; light load on input
XPPRE2 PRE2 PRE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNPRE2 PRE2 PRE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPSAE1 SAE1 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ; taper to LAT, about 3 fF on the pin
XNSAE1 SAE1 SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ; taper to LAT, about 3 fF on the pin
XPSAE2 SAE2 SAE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum, keeps LAT_N behind LAT
XNSAE2 SAE2 SAE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum, keeps LAT_N behind LAT
XPCSEL1 CSEL1 CSEL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; light load on input
XNCSEL1 CSEL1 CSEL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; light load on input
XPCSEL2 CSEL2 CSEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNCSEL2 CSEL2 CSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPPTH1 PTH1 P_TH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; light load on input
XNPTH1 PTH1 P_TH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; light load on input
XPPTH2 PTH2 PTH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNPTH2 PTH2 PTH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPNTH1 NTH1 N_TH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; light load on input
XNNTH1 NTH1 N_TH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; light load on input
XPNTH2 NTH2 NTH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNNTH2 NTH2 NTH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPRNG1 RNG1 RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; light load on input
XNRNG1 RNG1 RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; light load on input

* complementary gate lines, one stage apart
XPEQ EQ PRE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; equalize gates
XNEQ EQ PRE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; equalize gates
XPEQ_N EQ_N PRE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; equalize gates
XNEQ_N EQ_N PRE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; equalize gates
* LAT_N falls about 0.2 ns after LAT. A faster LAT_N shortens the read, but on the first drawing of
* rm_sa it moved the transient trip at ss_cold further from the static balance, so its driver is small.
XPLAT LAT SAE1 VDD VDD sg13_lv_pmos w=6u l=0.13u ; latch tail and shunt switches, regeneration starts here
XNLAT LAT SAE1 VSS VSS sg13_lv_nmos w=3u l=0.13u ; latch tail and shunt switches, regeneration starts here
XPLAT_N LAT_N SAE2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; PMOS head, diode switches, shunt parking
XNLAT_N LAT_N SAE2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; PMOS head, diode switches, shunt parking
XPSEL SEL CSEL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; column switch gates
XNSEL SEL CSEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; column switch gates
XPSEL_N SEL_N CSEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; column switch gates
XNSEL_N SEL_N CSEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; column switch gates

* threshold select
* The sources are steered by P_TH, N_TH and RANGE alone and stay put for a whole read, latch included.
* The controller changes them at the start of precharge, where the equalize absorbs the steering charge.
XPPANA PAN PTH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XPPANB PAN NTH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XNPANA PAN PTH2 PANS VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled
XNPANB PANS NTH1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled
XPPBNA PBN NTH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XPPBNB PBN PTH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XNPBNA PBN NTH2 PBNS VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled
XNPBNB PBNS PTH1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled

* unit enables
* Unit 1 has its range input tied low, so both units see the same gate delay.
XPIA1A IA1T PAN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XPIA1B IA1 VSS IA1T VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XNIA1A IA1 PAN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XNIA1B IA1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XPIA2A IA2T PAN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XPIA2B IA2 RNG1 IA2T VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XNIA2A IA2 PAN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XNIA2B IA2 RNG1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XPIB1A IB1T PBN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XPIB1B IB1 VSS IB1T VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XNIB1A IB1 PBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XNIB1B IB1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XPIB2A IB2T PBN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XPIB2B IB2 RNG1 IB2T VDD sg13_lv_pmos w=1.2u l=0.13u ; series pair, doubled
XNIB2A IB2 PBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down
XNIB2B IB2 RNG1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; parallel pull-down

* steering drivers
XPJA1N JA1N IA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJA1N JA1N IA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPDUMP_A1_N DUMP_A1_N JA1N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNDUMP_A1_N DUMP_A1_N JA1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJA1 JA1 JA1N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJA1 JA1 JA1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPINJ_A1_N INJ_A1_N JA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNINJ_A1_N INJ_A1_N JA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJA2N JA2N IA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJA2N JA2N IA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPDUMP_A2_N DUMP_A2_N JA2N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNDUMP_A2_N DUMP_A2_N JA2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJA2 JA2 JA2N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJA2 JA2 JA2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPINJ_A2_N INJ_A2_N JA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNINJ_A2_N INJ_A2_N JA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJB1N JB1N IB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJB1N JB1N IB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPDUMP_B1_N DUMP_B1_N JB1N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNDUMP_B1_N DUMP_B1_N JB1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJB1 JB1 JB1N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJB1 JB1 JB1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPINJ_B1_N INJ_B1_N JB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNINJ_B1_N INJ_B1_N JB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJB2N JB2N IB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJB2N JB2N IB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPDUMP_B2_N DUMP_B2_N JB2N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNDUMP_B2_N DUMP_B2_N JB2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate
XPJB2 JB2 JB2N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; minimum logic
XNJB2 JB2 JB2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum logic
XPINJ_B2_N INJ_B2_N JB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one switch gate
XNINJ_B2_N INJ_B2_N JB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one switch gate

.ends rm_sactl
