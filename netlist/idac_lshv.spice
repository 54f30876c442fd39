.subckt idac_lshv VDD VDDA VSS IN OUT OUTB

* INPUT INVERTER
XMP_IN in_b IN VDD VDD sg13_hv_pmos w=1u l=0.4u ; 6 uA at 1.08 V ss cold for the gate of MN_RESET
XMN_IN in_b IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum device, its gate sees the whole VDD

* LATCH
* Default with VDD absent: OUT low, OUTB high. Both input NMOS are then off. MN_HOLD pulls latch
* down as soon as latch_inv rises, and C_HOLD keeps latch at VSS while VDDA ramps. Each of the two
* sets this state alone at every corner, and VDD coming up with IN low keeps it.
XMN_SET latch_inv IN VSS VSS sg13_hv_nmos w=4u l=1u ; 42 uA at 1.08 V ss cold against 4.2 uA from the limiter at 3.6 V, L = 1 um for leakage
XMN_RESET latch in_b VSS VSS sg13_hv_nmos w=4u l=1u ; same fight as MN_SET
XMN_HOLD latch latch_inv VSS VSS sg13_hv_nmos w=0.5u l=1u ; light load on latch_inv, still 75 uA at 2.2 V once latch_inv is high
XMP_LIMIT_INV limit_inv VSS VDDA VDDA sg13_hv_pmos w=0.3u l=10u ; weakest size in the model range, 4.2 uA at 3.6 V ss cold and 0.9 uA at 2.2 V ff hot
XMP_CROSS_INV latch_inv latch limit_inv VDDA sg13_hv_pmos w=0.5u l=1u ; switch only since the limiter sets the current, L = 1 um for leakage
XMP_LIMIT limit VSS VDDA VDDA sg13_hv_pmos w=0.3u l=10u ; same as MP_LIMIT_INV
XMP_CROSS latch latch_inv limit VDDA sg13_hv_pmos w=0.5u l=1u ; same as MP_CROSS_INV
XC_HOLD latch VSS cap_cmim w=5u l=5u ; 38 fF, several times the gate and junction coupling of latch to VDDA

* OUTPUT INVERTERS
XMP_OUT OUT latch_inv VDDA VDDA sg13_hv_pmos w=1u l=1u ; 36 uA at 2.2 V ss cold, lifts 0.3 pF to half VDDA in about 10 ns
XMN_OUT OUT latch_inv VSS VSS sg13_hv_nmos w=0.5u l=1u ; 75 uA at 2.2 V ss cold, L = 1 um for leakage
XMP_OUTB OUTB latch VDDA VDDA sg13_hv_pmos w=1u l=1u ; same load as OUT
XMN_OUTB OUTB latch VSS VSS sg13_hv_nmos w=0.5u l=1u ; same load as OUT
.ends
