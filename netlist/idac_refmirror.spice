.subckt idac_refmirror VDDA VSSA IREF VBP VBPC VBPCO VBNC PD_A PDB_A

* INPUT MIRROR
* IREF splits over seven pairs so that one pair is the 1/7 step of every output.
* Every IREF gate is 1/10, so IREF charges 23 gates of 10 um2 after power-down in under a
* microsecond. These mirrors only bias the array and the cascodes, and Iout depends on no ratio
* among them.
XNIB0 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; density of the macro's 10/20 mirrors at 0.7 uA
XNIB1 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIB2 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIB3 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIB4 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIB5 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIB6 NIN IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNIB0
XNIC0 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; same density on VBNC as the 10/2 cascodes
XNIC1 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0
XNIC2 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0
XNIC3 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0
XNIC4 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0
XNIC5 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0
XNIC6 IREF VBNC NIN VSSA sg13_hv_nmos w=2u l=2u ; as XNIC0

* ARRAY GATE BIAS
* 11/7 IREF into a replica of 99 units, so each unit carries IREF/63. The replica has the unit's W/L
* at a seventh of its length, so its gate adds little to VBP, and the whole IREF-sized current slews
* the 970 um2 of array gates after power-down. Its short channel moves u by a few percent, which
* the transfer does not see.
XNPB0 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; IREF/7 each
XNPB1 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB2 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB3 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB4 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB5 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB6 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB7 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB8 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB9 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPB10 NP IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNPB0
XNPC0 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; cascode, as XNIC0
XNPC1 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC2 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC3 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC4 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC5 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC6 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC7 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC8 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC9 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XNPC10 VBP VBNC NP VSSA sg13_hv_nmos w=2u l=2u ; as XNPC0
XPB PM VBP VDDA VDDA sg13_hv_pmos w=9.9u l=2u ; 99 units of W/L 1/20
XPCA VBP VBPC PM VDDA sg13_hv_pmos w=24.75u l=2u ; 99 unit cascode pairs of W/L 1/8 each

* ARRAY CASCODE BIAS
XNQB0 NQ IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; 4/7 IREF
XNQB1 NQ IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNQB0
XNQB2 NQ IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNQB0
XNQB3 NQ IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; as XNQB0
XNQC0 VBPC VBNC NQ VSSA sg13_hv_nmos w=2u l=2u ; cascode, as XNIC0
XNQC1 VBPC VBNC NQ VSSA sg13_hv_nmos w=2u l=2u ; as XNQC0
XNQC2 VBPC VBNC NQ VSSA sg13_hv_nmos w=2u l=2u ; as XNQC0
XNQC3 VBPC VBNC NQ VSSA sg13_hv_nmos w=2u l=2u ; as XNQC0
XPQ VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u l=20u ; unit VSD 0.25 V at ss, 0.33 V at ff

* OUTPUT CASCODE BIAS
* XNRB has no cascode on purpose. It feeds VBNC through XPS, so the bias cannot rest with VBNC at zero.
XNRB VBPCO IREF VSSA VSSA sg13_hv_nmos w=1u l=10u ; IREF/7
XPR VBPCO VBPCO VDDA VDDA sg13_hv_pmos w=1u l=22u ; bottom VSD 0.22 V at 1.2 uA, ss

* NMOS CASCODE BIAS
XPS VBNC VBPCO VDDA VDDA sg13_hv_pmos w=2u l=22u ; twice XPR, so VBNC comes up in under 2 us
XNS VBNC VBNC VSSA VSSA sg13_hv_nmos w=2u l=35u ; bottom VDS 0.23 V at 1.2 uA, ss

* POWER-DOWN
XPDI IREF PD_A VSSA VSSA sg13_hv_nmos w=1u l=1u ; shunts IREF and the NMOS gates
XPDN VBNC PD_A VSSA VSSA sg13_hv_nmos w=1u l=1u ; VBNC low, as XPDI
* VBP is pulled low, not high: the array's units sit on VA, which power-down pulls low too, so they
* are off either way, and a VBP that fell with VDDA dragged VA below VSSA through the units' gates.
XPDP VBP PD_A VSSA VSSA sg13_hv_nmos w=1u l=1u ; L=1u keeps the off leakage low
XPDQ VBPC PDB_A VDDA VDDA sg13_hv_pmos w=1u l=1u ; VBPC high, L = 1 um as XPDP for low off leakage
XPDR VBPCO PDB_A VDDA VDDA sg13_hv_pmos w=1u l=1u ; VBPCO high, as XPDQ
.ends idac_refmirror
