.subckt idac_top VDDA VSSA VDD VSS IREF ISCALE D5 D4 D3 D2 D1 D0 PD CLK OUT
XSWITCH VDD VSS PD CLAMP_SEQ VDD_SEQ PD_SEQ CLAMP idac_seqswitch
XSEQ CLK PD_SEQ D5 D4 D3 D2 D1 D0 BIAS_EN CLAMP_SEQ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD_SEQ VSS idac_seq
XANALOG VDDA VSSA VDD VSS IREF ISCALE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BIAS_EN CLAMP OUT idac_analog
.ends idac_top
