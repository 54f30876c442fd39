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
XMP_STAGE1 STAGE1 DELAY VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN_STAGE1 STAGE1 DELAY VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP_STAGE2 STAGE2 STAGE1 VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN_STAGE2 STAGE2 STAGE1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP_RESET PD_SEQ STAGE2 VDD VDD sg13_hv_pmos w=2u l=0.45u ; drives the reset tree of six flip-flops
XMN_RESET PD_SEQ STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u

* CLAMP ISOLATION
* CLAMP = CLAMP_SEQ or PD_SEQ, so the clamp channel reads clamped while the sequencer is unpowered
* and its outputs sit at VSS.
XMP_NOR_A NOR_MID CLAMP_SEQ VDD VDD sg13_hv_pmos w=2u l=0.45u ; two in series
XMP_NOR_B NOR PD_SEQ NOR_MID VDD sg13_hv_pmos w=2u l=0.45u
XMN_NOR_A NOR CLAMP_SEQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMN_NOR_B NOR PD_SEQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP_CLAMP CLAMP NOR VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN_CLAMP CLAMP NOR VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends idac_seqswitch
