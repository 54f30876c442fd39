.subckt idac_core VDDA VSSA I2A I5A ISRC O4 O6 VBP VBNC PD_A PDB_A N1 NFB
* The scale source ISRC is node N3 of the loop.

* TRANSLINEAR LOOP
* Each loop device is two halves, each in its own n-well with the bulk on its source, so no body
* effect enters the loop. W/L 160 keeps them near weak inversion up to 1.6 uA, and 500 um2 a
* device holds the loop's share of the zero's sigma near 0.25 LSB (doc/matching.md).
XM1A D1 N1 T T sg13_hv_pmos w=200u l=1.25u ng=20 ; I1, half of M1
XM1B D1 N1 T T sg13_hv_pmos w=200u l=1.25u ng=20 ; I1, half of M1
XM3A N1 ISRC T T sg13_hv_pmos w=200u l=1.25u ng=20 ; I3, half of M3
XM3B N1 ISRC T T sg13_hv_pmos w=200u l=1.25u ng=20 ; I3, half of M3
XM2A P P N1 N1 sg13_hv_pmos w=200u l=1.25u ng=20 ; I2 diode, half of M2
XM2B P P N1 N1 sg13_hv_pmos w=200u l=1.25u ng=20 ; I2 diode, half of M2
XM5A Q Q N1 N1 sg13_hv_pmos w=200u l=1.25u ng=20 ; I5 diode, half of M5
XM5B Q Q N1 N1 sg13_hv_pmos w=200u l=1.25u ng=20 ; I5 diode, half of M5
XM4A D4 P ISRC ISRC sg13_hv_pmos w=200u l=1.25u ng=20 ; I4 out, half of M4
XM4B D4 P ISRC ISRC sg13_hv_pmos w=200u l=1.25u ng=20 ; I4 out, half of M4
XM6A D6 Q ISRC ISRC sg13_hv_pmos w=200u l=1.25u ng=20 ; I6 out, half of M6
XM6B D6 Q ISRC ISRC sg13_hv_pmos w=200u l=1.25u ng=20 ; I6 out, half of M6

* FEEDBACK DEVICE
XMT T NFB VDDA VDDA sg13_hv_pmos w=16u l=2u ; VSD 0.17 V at ss -40 C, keeps P and Q above 0.6 V

* START-UP
* With N1 low, M1 takes all of MT's current, T sits a VSG above N1, too low for M3 to conduct, the
* sinks hold P and Q at VSSA, and the loop stays off. XSU pulls N1 up while T is low, and XSV in
* series stops it while N1 is high, so neither a loop at rest nor one coming down from power-down
* (T dragged low through the gates of M1 and M3) is fed. Both fade smoothly, so no step hands
* the loop over, and the injection into N1 leaves I4/I6 = I2/I5 untouched.
XSV SX N1 VDDA VDDA sg13_hv_pmos w=1u l=4u ; gate on N1, over 1 uA with N1 low at ss -40 C
XSU N1 T SX SX sg13_hv_pmos w=100u l=0.5u ng=10 ; over 1 uA at VSG 0.7 V at ss -40 C, own well

* COMPENSATION
XCC N1 VDDA cap_cmim w=36.5u l=36.5u ; 2 pF dominant pole at N1

* I2 SINK MIRROR
* W/L 0.2 at 0.79 uA (gm/I near 7) and 320 um2 put the I2 to I5 path ratio sigma near 0.57%.
XN2D A2 I2A VSSA VSSA sg13_hv_nmos w=8u l=40u ; input, matched to XN2O
XN2DC I2A VBNC A2 VSSA sg13_hv_nmos w=10u l=2u ; cascode, weak inversion for headroom
XN2O B2 I2A VSSA VSSA sg13_hv_nmos w=8u l=40u ; output, sinks I2 from P
XN2OC P VBNC B2 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* I5 SINK MIRROR
XN5D A5 I5A VSSA VSSA sg13_hv_nmos w=8u l=40u ; input, matched to XN5O
XN5DC I5A VBNC A5 VSSA sg13_hv_nmos w=10u l=2u ; cascode
XN5O B5 I5A VSSA VSSA sg13_hv_nmos w=8u l=40u ; output, sinks I5 from Q
XN5OC Q VBNC B5 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* POWER-DOWN
XPD1 N1 PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; MT off
* N3 starts at VDDA too. Left low, ISRC charges it before the sinks draw, and the wells of M4 and M6
* lift P, Q and N1 above VDDA, from where P takes many microseconds to fall at the standing current.
XPD4 ISRC PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; N3 high
XPD2 I2A PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low
XPD3 I5A PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low
* At Vgs = 0 M1, 400 um wide, leaks some 12 nA across the full supply at ff 125 C, fed from N1
* through M3, and M4 and M6 some 17 nA each from N3 into O4 and O6, which the output stage holds
* at VSSA. Half of that is their drain junctions. A switch in each drain, outside the loop's
* gate-source sums, opens these paths in power-down, and D1, D4 and D6 float up to T and N3.
XPD5 D1 PDB_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; M1 drain, under 2 mV at 1.6 uA
XPD6 D4 PDB_A O4 VSSA sg13_hv_nmos w=2u l=0.5u ; M4 drain, about 3 mV at 1.6 uA at ss, 0.17 nA off at ff
XPD7 D6 PDB_A O6 VSSA sg13_hv_nmos w=2u l=0.5u ; M6 drain, about 3 mV at 1.6 uA at ss, 0.17 nA off at ff

.ends idac_core
