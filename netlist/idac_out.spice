.subckt idac_out VDDA VSSA O4 O6 OUT VBNC VBPCO CLAMPB_A PD_A PDB_A
* Low-voltage cascoded mirrors throughout, so OUT can swing from 0.5 V to VDDA - 0.6 V.
* NMOS at W/L 0.2 and 320 um2 put the source against sink path ratio sigma near 0.64%.

* I6 SINK
XN6D A6 O6 VSSA VSSA sg13_hv_nmos w=8u l=40u ; input, matched to XN6O
XN6DC O6 VBNC A6 VSSA sg13_hv_nmos w=10u l=2u ; cascode, weak inversion for headroom
XN6O B6 O6 VSSA VSSA sg13_hv_nmos w=8u l=40u ; sinks I6
XN6OC SUM VBNC B6 VSSA sg13_hv_nmos w=10u l=2u ; cascode, 0.35 V compliance

* I4 TURNAROUND
XN4D A4 O4 VSSA VSSA sg13_hv_nmos w=8u l=40u ; input, same as the I6 side
XN4DC O4 VBNC A4 VSSA sg13_hv_nmos w=10u l=2u ; cascode
XN4O B4 O4 VSSA VSSA sg13_hv_nmos w=8u l=40u ; pulls I4 from the PMOS diode
XN4OC G4 VBNC B4 VSSA sg13_hv_nmos w=10u l=2u ; cascode

* I4 SOURCE
XP4D C4 G4 VDDA VDDA sg13_hv_pmos w=10u l=20u ; diode, matched to XP4O
XP4DC G4 VBPCO C4 VDDA sg13_hv_pmos w=10u l=2u ; cascode, weak inversion for headroom
XP4O D4 G4 VDDA VDDA sg13_hv_pmos w=10u l=20u ; sources I4
XP4OC SUM VBPCO D4 VDDA sg13_hv_pmos w=10u l=2u ; cascode biased by VBPCO, 0.45 V compliance

* RELEASE LOGIC
* OUT is connected only when the clamp is off and the bias is on, so power-down opens the path
* even if the clamp channel came up released.
XRN1 HOLD CLAMPB_A NAND_A VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum
XRN2 NAND_A PDB_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum
XRP1 HOLD CLAMPB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum
XRP2 HOLD PDB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum

* RELEASE RAMPS
* Only the release edges are starved, from the bias lines. The bias lines are off in power-down,
* so the edges that open the output switch keep full-strength drivers.
* RELB_A starts to fall once REL_A is high, so the NMOS half of the output switch conducts
* before the NMOS parking amplifier, whose tail switch RELB_A gates, lets go of SUM.
XRU1 REL_A HOLD RISE VDDA sg13_hv_pmos w=1u l=0.5u ; logic, minimum; XRU2 sets the rate
XRU2 RISE VBPCO VDDA VDDA sg13_hv_pmos w=1u l=22u ; IREF/7 like the bias diode, about 3 V/us
XRD REL_A HOLD VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum, full strength, so the switch opens at once
XCR REL_A VSSA cap_cmim w=5u l=5u ; 38 fF, a few times the switch gates it drives
XFU RELB_A REL_A VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; twice the NMOS, full strength, so the PMOS half opens at once
XFD1 RELB_A REL_A FALL VSSA sg13_hv_nmos w=1u l=0.5u ; logic, minimum; XFD2 sets the rate
XFD2 FALL VBNC VSSA VSSA sg13_hv_nmos w=1u l=35u ; half the VBNC diode, about 3 V/us
XCF RELB_A VSSA cap_cmim w=5u l=5u ; 38 fF

* OUTPUT SWITCH
* I4 and I6 meet at SUM, so they reach OUT through one switch and always together.
* A transmission gate, because OUT spans 0.5 V to VDDA - 0.6 V and neither device alone conducts over all of it.
XSN OUT REL_A SUM VSSA sg13_hv_nmos w=2u l=0.5u ; small, for leakage
XSP OUT RELB_A SUM VDDA sg13_hv_pmos w=2u l=0.5u ; small, for leakage

* PARKING AMPLIFIERS
* While clamped, two followers hold SUM at the level of OUT, so SUM does not swing when the switch
* closes. They need only carry I6 - I4 at code 31 and are off once released, so their offset
* never reaches OUT. The NMOS pair covers the top of the OUT range and the PMOS pair the bottom,
* because at the slow corner neither covers all of it.
* The input pairs are small, since each gate on OUT couples charge into the pin as the tails come up.
* The tails are small too. While the switch closes, an amplifier's offset times its gm flows into OUT.
XAN1 NLOAD OUT NTAIL VSSA sg13_hv_nmos w=2u l=1u ; input on OUT, small for little charge into the pin
XAN2 SUM SUM NTAIL VSSA sg13_hv_nmos w=2u l=1u ; as XAN1
XAN3 NLOAD NLOAD VDDA VDDA sg13_hv_pmos w=2u l=4u ; load mirror, long for a low offset at 50 nA
XAN4 SUM NLOAD VDDA VDDA sg13_hv_pmos w=2u l=4u ; as XAN3
XANT1 NTAIL VBNC NSWITCH VSSA sg13_hv_nmos w=0.35u l=35u ; 50 nA, three times the code 31 imbalance
XANT2 NSWITCH RELB_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; tail switch, minimum, off once RELB_A falls
XAP1 PLOAD OUT PTAIL VDDA sg13_hv_pmos w=2u l=1u ; input on OUT, small for little charge into the pin
XAP2 SUM SUM PTAIL VDDA sg13_hv_pmos w=2u l=1u ; as XAP1
XAP3 PLOAD PLOAD VSSA VSSA sg13_hv_nmos w=2u l=4u ; load mirror, long for a low offset at 50 nA
XAP4 SUM PLOAD VSSA VSSA sg13_hv_nmos w=2u l=4u ; as XAP3
XAPT1 PTAIL VBPCO PSWITCH VDDA sg13_hv_pmos w=0.35u l=22u ; 50 nA
XAPT2 PSWITCH REL_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; tail switch, minimum, off once REL_A rises

* BIAS-PHASE TAILS
* The I6 sink reaches SUM about a microsecond before the source's gate line G4 and pulls SUM to
* VSSA, and 50 nA tails bring it back at 1 V/us. Four times that current is added while clamped and
* switched off at full speed by the release, before the slow REL_A ramp lets the output switch
* conduct, so only the small tails are left to hold SUM while OUT connects.
XANT3 NTAIL VBNC NBOOST VSSA sg13_hv_nmos w=1.4u l=35u ; 200 nA more while clamped
XANT4 NBOOST HOLD VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; boost switch, minimum, off at the release
XAPT3 PTAIL VBPCO PBOOST VDDA sg13_hv_pmos w=1.4u l=22u ; 200 nA more while clamped
XAPT4 PBOOST CLAMPB_A VDDA VDDA sg13_hv_pmos w=1u l=0.5u ; boost switch, minimum, off at the release

* Once released, the amplifiers' inner nodes float and the operating point of the stage turns
* singular. XAPS keeps drawing a little of the PMOS tail, and once the tail is off it takes PTAIL
* to VSSA over a few us, slowly because XAP1 couples PTAIL into OUT. The other nodes get devices
* that stay off and only leak, which is enough for the operating point.
XAPS PTAIL VBNC VSSA VSSA sg13_hv_nmos w=0.3u l=150u ; about 10 nA
XANL1 NTAIL VDDA VDDA VDDA sg13_hv_pmos w=5u l=0.5u ; always off
XANL2 NSWITCH VSSA VSSA VSSA sg13_hv_nmos w=5u l=0.5u ; always off
XANL3 NLOAD VDDA VDDA VDDA sg13_hv_pmos w=5u l=0.5u ; always off
XAPL2 PSWITCH VDDA VDDA VDDA sg13_hv_pmos w=5u l=0.5u ; always off
XAPL3 PLOAD VSSA VSSA VSSA sg13_hv_nmos w=5u l=0.5u ; always off

* POWER-DOWN
XPD1 O6 PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; sink gate line low
XPD2 O4 PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; turnaround gate line low
* G4 is held low, not high. After power-down the diode then lifts it to within a threshold of
* VDDA as soon as VBPCO opens the cascodes, and the turnaround only has to pull it down the last
* few hundred mV, so the source follows the I6 sink by half a microsecond less (schematic run at
* the slow corner). The cascodes are
* off in power-down, so the source mirror draws only their leakage.
XPD3 G4 PD_A VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; source gate line low
.ends idac_out
