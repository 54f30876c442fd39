.subckt idac_analog VDDA VSSA VDD VSS IREF ISCALE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BIAS_EN CLAMP OUT

* LEVEL SHIFTERS
* The shifters power up with OUT low when VDD is absent, so the bias channel comes up in power-down.
XLC5 VDD VDDA VSS CODE5 CODE_A5 CODEB_A5 idac_lshv
XLC4 VDD VDDA VSS CODE4 CODE_A4 CODEB_A4 idac_lshv
XLC3 VDD VDDA VSS CODE3 CODE_A3 CODEB_A3 idac_lshv
XLC2 VDD VDDA VSS CODE2 CODE_A2 CODEB_A2 idac_lshv
XLC1 VDD VDDA VSS CODE1 CODE_A1 CODEB_A1 idac_lshv
XLC0 VDD VDDA VSS CODE0 CODE_A0 CODEB_A0 idac_lshv
XLB VDD VDDA VSS BIAS_EN PDB_A PD_A idac_lshv
XLK VDD VDDA VSS CLAMP CLAMP_A CLAMPB_A idac_lshv

* CONVERTER
XCONV VDDA VSSA IREF ISCALE CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0 CODEB_A5 CODEB_A4 CODEB_A3 CODEB_A2 CODEB_A1 CODEB_A0 PD_A PDB_A CLAMPB_A OUT idac_converter

* WIRE LOADS (estimated, control lines across the macro)
CW1 PD_A VSSA 100f ; to the power-down switches of every block
CW2 PDB_A VSSA 100f ; as CW1
CW3 CLAMPB_A VSSA 30f ; to the output stage only
.ends idac_analog
