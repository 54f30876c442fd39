.subckt idac_out VDDA VSSA O4 O6 OUT VBNC VBPCO CLAMPB_A PD_A PDB_A
* Low-voltage cascoded mirrors throughout, so OUT can swing from 0.5 V to VDDA - 0.6 V.
* W/L 0.5 and WL 200 um2 put the source against sink ratio sigma near 1%.

* I6 SINK
XN6D A6 O6 VSSA VSSA sg13_hv_nmos w=10u l=20u ; input, matched to XN6O
XN6DC O6 VBNC A6 VSSA sg13_hv_nmos w=10u l=2u ; cascode, weak inversion for headroom
XN6O B6 O6 VSSA VSSA sg13_hv_nmos w=10u l=20u ; sinks I6
XN6OC S6 VBNC B6 VSSA sg13_hv_nmos w=10u l=2u ; cascode, 0.35 V compliance

* I4 TURNAROUND
XN4D A4 O4 VSSA VSSA sg13_hv_nmos w=10u l=20u ; input, same as the I6 side
XN4DC O4 VBNC A4 VSSA sg13_hv_nmos w=10u l=2u ; cascode
XN4O B4 O4 VSSA VSSA sg13_hv_nmos w=10u l=20u ; pulls I4 from the PMOS diode
XN4OC G4 VBNC B4 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* I4 SOURCE
XP4D C4 G4 VDDA VDDA sg13_hv_pmos w=10u l=20u ; diode, matched to XP4O
XP4DC G4 VBPCO C4 VDDA sg13_hv_pmos w=10u l=2u ; cascode, weak inversion for headroom
XP4O D4 G4 VDDA VDDA sg13_hv_pmos w=10u l=20u ; sources I4
XP4OC S4 VBPCO D4 VDDA sg13_hv_pmos w=10u l=2u ; cascode biased by VBPCO, 0.45 V compliance

* RELEASE
* OUT is connected only when the clamp is off and the bias is on, so power-down opens the path
* even if the clamp channel came up released.
XRN1 RELB_A CLAMPB_A NAND_A VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum
XRN2 NAND_A PDB_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum
XRP1 RELB_A CLAMPB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum
XRP2 RELB_A PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum
XRN3 REL_A RELB_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum
XRP3 REL_A RELB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum

* OUTPUT SWITCHES
* Transmission gates, because OUT spans 0.5 V to VDDA - 0.6 V and neither device alone conducts over all of it.
XS4N OUT REL_A S4 VSSA sg13_hv_nmos w=2u l=0.5u ; small, for leakage
XS4P OUT RELB_A S4 VDDA sg13_hv_pmos w=2u l=0.5u ; small, for leakage
XS6N OUT REL_A S6 VSSA sg13_hv_nmos w=2u l=0.5u ; small, for leakage
XS6P OUT RELB_A S6 VDDA sg13_hv_pmos w=2u l=0.5u ; small, for leakage

* DUMP SWITCHES
* While clamped the two currents run to the rails, so the mirrors stay at their operating point.
XD4 VSSA REL_A S4 VDDA sg13_hv_pmos w=2u l=0.5u ; I4 to VSSA
XD6 VDDA RELB_A S6 VSSA sg13_hv_nmos w=2u l=0.5u ; I6 from VDDA

* POWER-DOWN
XPD1 O6 PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low
XPD2 O4 PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; turnaround gate line low
XPD3 G4 PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; source gate line high

* WIRE LOADS (estimated)
CW1 O4 VSSA 40f
CW2 O6 VSSA 40f
CW3 G4 VSSA 20f
CW4 OUT VSSA 50f
.ends idac_out
