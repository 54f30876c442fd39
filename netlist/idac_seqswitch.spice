.subckt idac_seqswitch VDD VSS PD CLAMP_SEQ VDD_SEQ PD_SEQ CLAMP

* SEQUENCER SUPPLY
* The kit's 1.2 V cells leak some 28 nA each at ff and 125 C, so the sequencer's supply is cut in
* power-down. Every device here is a thick-oxide one and leaks far less.
XMP_HEAD VDD_SEQ PD VDD VDD sg13_hv_pmos w=16u l=0.45u ; 80 uA at 1.08 V ss cold, 1.3 nA off at 1.32 V ff hot
XMN_EMPTY VDD_SEQ PD VSS VSS sg13_hv_nmos w=0.5u l=4u ; holds the cut rail at VSS, slow enough that the reset lands first
XC_RAIL VDD_SEQ VSS cap_cmim w=30u l=30u ; 1.4 pF, against 0.12 pF of shifter gates when all six code bits switch

* RESET STRETCH
* The sequencer's cells come up in any state as their rail rises, so its reset PD_SEQ lets go only
* after the rail is up. DELAY charges from VDD_SEQ itself and can't rise ahead of it.
XMP_DELAY DELAY PD VDD_SEQ VDD sg13_hv_pmos w=0.5u l=7u ; about 10 times the rail's rise at each corner
XMN_DELAY DELAY PD VSS VSS sg13_hv_nmos w=1u l=0.45u ; empties DELAY within a few ns as PD rises
XC_DELAY DELAY VSS cap_cmim w=5u l=5u ; 38 fF
XMP_STAGE1 STAGE1 DELAY VDD VDD sg13_hv_pmos w=1u l=0.45u ; small gate load on DELAY, a few ns into the next stage
XMN_STAGE1 STAGE1 DELAY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum device, about as strong as the PMOS
XMP_STAGE2 STAGE2 STAGE1 VDD VDD sg13_hv_pmos w=1u l=0.45u ; sharpens the slow edge of DELAY
XMN_STAGE2 STAGE2 STAGE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; same as MN_STAGE1
XMP_RESET PD_SEQ STAGE2 VDD VDD sg13_hv_pmos w=2u l=0.45u ; twice the stage, drives the sequencer's PD inverter, the isolation gate and the route
XMN_RESET PD_SEQ STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; twice the stage, releases the reset within a few ns

* CLAMP ISOLATION
* CLAMP = CLAMP_SEQ or PD_SEQ, so the clamp channel reads clamped while the sequencer is unpowered
* and its outputs sit at VSS.
XMP_NOR_A NOR_MID CLAMP_SEQ VDD VDD sg13_hv_pmos w=2u l=0.45u ; two in series, each twice the inverter PMOS
XMP_NOR_B NOR PD_SEQ NOR_MID VDD sg13_hv_pmos w=2u l=0.45u ; same as MP_NOR_A
XMN_NOR_A NOR CLAMP_SEQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum device, light load on CLAMP_SEQ
XMN_NOR_B NOR PD_SEQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum device
XMP_CLAMP CLAMP NOR VDD VDD sg13_hv_pmos w=1u l=0.45u ; as the shifters' input inverter, into one shifter input
XMN_CLAMP CLAMP NOR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum device
.ends idac_seqswitch
