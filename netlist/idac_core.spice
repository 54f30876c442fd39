.subckt idac_core VDDA VSSA I2A I5A ISRC O4 O6 VBP VBNC PD_A PDB_A
* The scale source ISRC is node N3 of the loop.

* TRANSLINEAR LOOP
* Each loop device sits in its own n-well with the bulk on its source, so no body effect enters the loop.
* W/L 160 keeps them in weak inversion from 70 nA to 1.1 uA; WL 250 um2 holds sigma(Vth) near 0.28 mV.
XM1 VSSA N1 T T sg13_hv_pmos w=200u l=1.25u ; I1, loop device
XM3 N1 ISRC T T sg13_hv_pmos w=200u l=1.25u ; I3, loop device
XM2 P P N1 N1 sg13_hv_pmos w=200u l=1.25u ; I2 diode, loop device
XM5 Q Q N1 N1 sg13_hv_pmos w=200u l=1.25u ; I5 diode, loop device
XM4 O4 P ISRC ISRC sg13_hv_pmos w=200u l=1.25u ; I4 out, loop device
XM6 O6 Q ISRC ISRC sg13_hv_pmos w=200u l=1.25u ; I6 out, loop device

* FEEDBACK DEVICE
XMT T N1 VDDA VDDA sg13_hv_pmos w=16u l=2u ; VSD 0.17 V at ss -40 C, keeps P and Q above 0.6 V

* START-UP
* With N1 low, M1 takes all of MT's current, T sits too low for M3 to conduct, the sinks hold P and Q
* at VSSA, and the loop stays off. A standing current into N1 is not enough: at ss -40 C the sinks
* take it through M2 and M5 and N1 is still under 0.4 V 20 us after release. XSN senses N1 against
* one array unit; while N1 is below its threshold XSI pulls N1 up from VDDA, and once N1 passes it
* XSI is off by more than 0.5 V of VGS, since N1 rests at 1.32 V at ss 2.2 V -40 C.
XSN SG N1 VSSA VSSA sg13_hv_nmos w=1u l=4u ; sensor, threshold near 0.6 V at ss -40 C for one unit
XSL SG VBP VDDA VDDA sg13_hv_pmos w=1u l=20u ; one array unit as the sensor's load, off in power-down
XSI VDDA SG N1 VSSA sg13_hv_nmos w=1u l=1u ; injector, tens of uA into N1 while the loop is off

* COMPENSATION
XCC N1 VDDA cap_cmim w=36.5u l=36.5u ; 2 pF dominant pole at N1

* I2 SINK MIRROR
* Strong-ish inversion (W/L 0.5) and WL 200 um2 keep the I2/I5 ratio sigma near 1%.
XN2D A2 I2A VSSA VSSA sg13_hv_nmos w=10u l=20u ; input, matched to XN2O
XN2DC I2A VBNC A2 VSSA sg13_hv_nmos w=10u l=2u ; cascode, weak inversion for headroom
XN2O B2 I2A VSSA VSSA sg13_hv_nmos w=10u l=20u ; output, sinks I2 from P
XN2OC P VBNC B2 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* I5 SINK MIRROR
XN5D A5 I5A VSSA VSSA sg13_hv_nmos w=10u l=20u ; input, matched to XN5O
XN5DC I5A VBNC A5 VSSA sg13_hv_nmos w=10u l=2u ; cascode
XN5O B5 I5A VSSA VSSA sg13_hv_nmos w=10u l=20u ; output, sinks I5 from Q
XN5OC Q VBNC B5 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* POWER-DOWN
XPD1 N1 PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; MT off
* N3 starts at VDDA too. Left low, ISRC charges it before the sinks draw, and the wells of M4 and M6
* lift P, Q and N1 above VDDA, from where P takes many microseconds to fall at 4.5 units.
XPD4 ISRC PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; N3 high
XPD2 I2A PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low
XPD3 I5A PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low

* WIRE LOADS (estimated)
CW1 N1 VSSA 30f
CW2 ISRC VSSA 30f
CW3 P VSSA 20f
CW4 Q VSSA 20f
CW5 T VSSA 30f
CW6 SG VSSA 10f
.ends idac_core
