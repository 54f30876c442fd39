* Junctions between the twelve loop-device n-wells and the substrate
* Neither the PSP device nor the capacitance extraction holds them, so the testbenches hang them
* on the loop nodes. Each half-device well is taken as 34 um x 13 um (the PCell's 32.9 um x 10 um
* active, 0.62 um of n-well around it and the n-tap strip along its length), with the kit's
* n-well to substrate diode.
.subckt loop_wells T N1 N3 SUB
* M1 and M3 on T
XJ1A T SUB ddnwpsub w=34u l=13u
XJ1B T SUB ddnwpsub w=34u l=13u
XJ3A T SUB ddnwpsub w=34u l=13u
XJ3B T SUB ddnwpsub w=34u l=13u
* M2 and M5 on N1
XJ2A N1 SUB ddnwpsub w=34u l=13u
XJ2B N1 SUB ddnwpsub w=34u l=13u
XJ5A N1 SUB ddnwpsub w=34u l=13u
XJ5B N1 SUB ddnwpsub w=34u l=13u
* M4 and M6 on N3
XJ4A N3 SUB ddnwpsub w=34u l=13u
XJ4B N3 SUB ddnwpsub w=34u l=13u
XJ6A N3 SUB ddnwpsub w=34u l=13u
XJ6B N3 SUB ddnwpsub w=34u l=13u
.ends loop_wells
