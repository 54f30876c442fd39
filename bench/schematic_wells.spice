* N-well junctions of the blocks that are not drawn yet, from estimated outlines
* Every PMOS of these blocks has its bulk on VDDA, so each block is taken as one n-well on VDDA
* around its PMOS, with the kit's n-well to substrate diode at the outline's area and perimeter.
* The outlines are estimates written here by hand, to be replaced by the GDS once a block is drawn.

* ARRAY
* 99 unit sites of 4 um x 24 um in an 11 x 9 matrix, the 12 steering switches in a row beside it,
* and 1.5 um of well around all: 47 um x 230 um on the switched supply VA. The site was sized for
* the 1/20 unit of release 0.3 and its two 0.5/8 cascodes side by side, and holds today's shorter
* 0.7/14 unit too. The header has a well of its own on VDDA, 8 um x 6 um.
.subckt idac_array_wells VDDA VA SUB
XW1 VA SUB ddnwpsub ab=10810p pb=554u
XW2 VDDA SUB ddnwpsub ab=48p pb=28u
.ends idac_array_wells

* SCALE MIRROR
* 18 PMOS units of 4/20 and two dummies in one row at 5.5 um pitch, with XSW2: 113 um x 24 um.
.subckt idac_scalemirror_wells VDDA SUB
XW1 VDDA SUB ddnwpsub ab=2712p pb=274u
.ends idac_scalemirror_wells

* REFERENCE MIRROR
* XPB, XPCA, XPQ, XPR, XPS and the two pull-ups: 40 um x 30 um.
.subckt idac_refmirror_wells VDDA SUB
XW1 VDDA SUB ddnwpsub ab=1200p pb=140u
.ends idac_refmirror_wells

* LEVEL SHIFTERS
* The five VDDA PMOS of each of the eight shifters in one well along the row: 8 x 12 um x 14 um.
* The input inverter's PMOS of each sits in a well of 3 um x 3 um on VDD.
.subckt idac_lshv_wells VDDA VDD SUB
XW1 VDDA SUB ddnwpsub ab=1344p pb=220u
XW2 VDD SUB ddnwpsub ab=72p pb=96u
.ends idac_lshv_wells

* SEQUENCER
* 33 cells in four rows of 30 um, each row with a well 2 um high along it.
.subckt idac_seq_wells VDD SUB
XW1 VDD SUB ddnwpsub ab=240p pb=256u
.ends idac_seq_wells

* SEQUENCER SUPPLY SWITCH
* The header in two fingers of 8 um and the seven small PMOS in one well on VDD: 20 um x 8 um.
.subckt idac_seqswitch_wells VDD SUB
XW1 VDD SUB ddnwpsub ab=160p pb=56u
.ends idac_seqswitch_wells

* IDAC_ANALOG
* Every well of idac_analog, drawn and estimated, for the testbenches that count the supply
* current. T, N1, ISRC and SX are the core's wells, VA the array's switched supply.
.subckt idac_analog_wells VDDA VDD VA T N1 ISRC SX SUB
XCORE T N1 ISRC VDDA SX SUB idac_core_wells
XOUT VDDA SUB idac_out_wells
XARRAY VDDA VA SUB idac_array_wells
XSCALE VDDA SUB idac_scalemirror_wells
XREF VDDA SUB idac_refmirror_wells
XSHIFTER VDDA VDD SUB idac_lshv_wells
.ends idac_analog_wells
