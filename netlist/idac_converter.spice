.subckt idac_converter VDDA VSSA IREF ISCALE CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0 CODEB_A5 CODEB_A4 CODEB_A3 CODEB_A2 CODEB_A1 CODEB_A0 PD_A PDB_A CLAMPB_A OUT

* BIAS
XREF VDDA VSSA IREF VBP VBPC VBPCO VBNC PD_A PDB_A idac_refmirror
XSCALE VDDA VSSA ISCALE ISRC VBNC PD_A PDB_A idac_scalemirror

* SIGNAL PATH
XARRAY VDDA VSSA VBP VBPC CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0 CODEB_A5 CODEB_A4 CODEB_A3 CODEB_A2 CODEB_A1 CODEB_A0 I2A I5A PD_A idac_array
* MT's gate is joined to N1 here, so the stability testbench can open the loop at the cell boundary.
XCORE VDDA VSSA I2A I5A ISRC O4 O6 VBP VBNC PD_A PDB_A N1 N1 idac_core
XOUT VDDA VSSA O4 O6 OUT VBNC VBPCO CLAMPB_A PD_A PDB_A idac_out

* WIRE LOADS (estimated, routes across the macro)
CW1 VBP VDDA 150f ; VBP along the 99 array units, the longest line
CW2 VBPC VDDA 100f ; VBPC along the array's cascodes
CW3 VBNC VSSA 100f ; VBNC to the cascodes of every NMOS mirror
CW4 VBPCO VDDA 50f ; VBPCO to the output stage only
CW5 I2A VSSA 80f ; array to core, with the switch drains
CW6 I5A VSSA 80f ; as CW5
CW7 ISRC VSSA 50f ; scale mirror to core
.ends idac_converter
