.subckt idac_scalemirror VDDA VSSA ISCALE ISRC VBNC PD_A PDB_A

* ISCALE INPUT
XNID A1 ISCALE VSSA VSSA sg13_hv_nmos w=10u l=20u ; input, matched to XNO
XNIDC ISCALE VBNC A1 VSSA sg13_hv_nmos w=10u l=2u ; cascode, weak inversion for headroom
XNO B1 ISCALE VSSA VSSA sg13_hv_nmos w=10u l=20u ; copies Iscale into the PMOS diode
XNOC GS VBNC B1 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* 7:11 PMOS MIRROR
* Eleven of seven units make ISRC = (11/7) Iscale, which restores the full scale that the standing units take.
* W/L 0.2 at 143 nA a unit is strong enough inversion for a 0.3% ratio sigma. ISRC sees no cascode,
* because N3 moves by under 1 mV over the codes.
XPD1 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD2 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD3 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD4 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD5 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD6 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPD7 GS GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; diode unit
XPO1 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO2 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO3 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO4 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO5 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO6 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO7 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO8 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO9 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO10 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit
XPO11 ISRC GS VDDA VDDA sg13_hv_pmos w=4u l=20u ; output unit

* POWER-DOWN
XSW1 ISCALE PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; shunts ISCALE and holds the gate line low
XSW2 GS PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; PMOS gate line high

* WIRE LOADS (estimated)
CW1 ISRC VSSA 40f ; ISRC route to the core
CW2 GS VSSA 30f ; gate line across the 18 PMOS units
.ends idac_scalemirror
