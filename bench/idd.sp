meanzero_idac idd, current from VDDA and VDD in power-down and active at codes 0 and 63
.include drawn_wells.spice
.include schematic_wells.spice
.include ../netlist/idac_top.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u
.csparam vlogic={vdd_logic}

.option abstol=1e-10 vntol=1e-5 method=gear rshunt=1e12

* The n-well diodes of the loop devices carry far below 1e-20 S at -40 C and gmin stepping failed
* on them; 1 TOhm from every node to ground (under 4 pA a node at 3.6 V) gives the operating
* point in its own analysis.

* XPD is the whole macro, held in power-down with the clock running, as the pin table allows.
* The active current comes from idac_analog with its bias and clamp channels driven from the
* testbench, as in the model testbench, and the code from a sequencer with its supply switch,
* awake: the macro's operating point converges only from power-down, and a wake-up on the kit's
* flip-flops loses the timestep in ngspice. Both sequencers are their synthesised netlist on the
* kit's cells, since their VDD current is part of the macro's supply current.

* SUPPLIES
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd_logic}
Vdda_pd vdda_pd 0 {vdd}
Vdd_pd vdd_pd 0 {vdd_logic}

* REFERENCE AND SCALE CURRENTS
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc refpin 1meg
Vmref refpin iref 0
Iscale 0 scalesrc {iscale}
Cscale scalesrc 0 1p
Rscale scalesrc scalepin 1meg
Vmscale scalepin iscale 0
Iref_pd 0 refsrc_pd 1u
Cref_pd refsrc_pd 0 1p
Rref_pd refsrc_pd iref_pd 1meg
Iscale_pd 0 scalesrc_pd {iscale}
Cscale_pd scalesrc_pd 0 1p
Rscale_pd scalesrc_pd iscale_pd 1meg

* CLOCK, POWER-DOWN AND CODE
* The bias turns on at 2 us and the clamp opens at 12 us. D is 0 until 30 us and 63 after. The
* awake sequencer's clock is held low, since CLK is needed only for wake-up and a clocked run at
* tt lost the timestep on the flip-flops. XPD has D at 45.
Vclk clks 0 0
Rclk clks clk 1k
Vpd pds 0 0
Rpd pds pd 1k
Vbias biass 0 pwl(0 0 2u 0 2.002u {vdd_logic})
Rbias biass bias_en 1k
Vclamp clamps 0 pwl(0 {vdd_logic} 12u {vdd_logic} 12.002u 0)
Rclamp clamps clamp 1k
Vd dds 0 pwl(0 0 30u 0 30.002u {vdd_logic})
Rd5 dds d5 1k
Rd4 dds d4 1k
Rd3 dds d3 1k
Rd2 dds d2 1k
Rd1 dds d1 1k
Rd0 dds d0 1k
Vclk_pd clks_pd 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
Rclk_pd clks_pd clk_pd 1k
Vpd_pd pds_pd 0 {vdd_logic}
Rpd_pd pds_pd pd_pd 1k
Vd_pd dds_pd 0 {vdd_logic}
Rd5_pd dds_pd d5_pd 1k
Rd3_pd dds_pd d3_pd 1k
Rd2_pd dds_pd d2_pd 1k
Rd0_pd dds_pd d0_pd 1k

* SEQUENCER STATE
* The awake sequencer's operating point is taken at the end of its count (count 10, synchroniser
* set), with the slave latch of each flip-flop held, so it passes D to the code lines. X27, X29,
* X31 and X30 hold count bits 0 to 3, X28 and X32 the synchroniser, in the synthesised netlist.
.ic v(xseq.x27.net5)=0 v(xseq.x29.net5)={vdd_logic} v(xseq.x31.net5)=0
+ v(xseq.x30.net5)={vdd_logic} v(xseq.x28.net5)={vdd_logic} v(xseq.x32.net5)={vdd_logic}

* CHIP ROUTING AT THE LOGIC PINS
Cpin_clk clk 0 0.2p
Cpin_pd pd 0 0.2p
Cpin_bias bias_en 0 0.2p
Cpin_clamp clamp 0 0.2p
Cpin_d5 d5 0 0.2p
Cpin_d4 d4 0 0.2p
Cpin_d3 d3 0 0.2p
Cpin_d2 d2 0 0.2p
Cpin_d1 d1 0 0.2p
Cpin_d0 d0 0 0.2p
Cpin_clk_pd clk_pd 0 0.2p
Cpin_pd_pd pd_pd 0 0.2p

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p
Vout_pd outsrc_pd 0 {vdd/2}
Rout_pd outsrc_pd out_pd 10k
Cout_pd out_pd 0 10p

XSWITCH vdd 0 pd clamp_seq vdd_seq pd_seq clamp_iso idac_seqswitch
XSEQ clk pd_seq d5 d4 d3 d2 d1 d0 bias_seq clamp_seq code5 code4 code3 code2 code1 code0 vdd_seq 0 idac_seq
XDUT vdda 0 vdd 0 iref iscale code5 code4 code3 code2 code1 code0 bias_en clamp out idac_analog
* The bias and clamp shifters' input gates, which the sequencer's outputs drive in the macro
Cload_bias bias_seq 0 20f
Cload_clamp clamp_iso 0 20f
XPD vdda_pd 0 vdd_pd 0 iref_pd iscale_pd d5_pd 0 d3_pd d2_pd 0 d0_pd pd_pd clk_pd out_pd idac_top

* N-WELL JUNCTIONS
* Every well that sits on VDDA or VDD or is pulled there in power-down, drawn or estimated
XANALOG_WELLS vdda vdd xdut.xconv.xarray.va xdut.xconv.xcore.t xdut.xconv.n1 xdut.xconv.isrc
+ xdut.xconv.xcore.sx 0 idac_analog_wells
XSEQ_WELLS vdd_seq 0 idac_seq_wells
XSWITCH_WELLS vdd 0 idac_seqswitch_wells
XANALOG_WELLS_PD vdda_pd vdd_pd xpd.xanalog.xconv.xarray.va xpd.xanalog.xconv.xcore.t xpd.xanalog.xconv.n1
+ xpd.xanalog.xconv.isrc xpd.xanalog.xconv.xcore.sx 0 idac_analog_wells
XSEQ_WELLS_PD xpd.vdd_seq 0 idac_seq_wells
XSWITCH_WELLS_PD vdd_pd 0 idac_seqswitch_wells

.control
set num_threads=1
save i(vdda) i(vdd) i(vdda_pd) i(vdd_pd) v(bias_seq) v(clamp_iso) v(code0) v(code5) v(vdd_seq) v(xpd.xanalog.pdb_a) v(xpd.clamp)
tran 0.2u 40u 0 50n

* Supply currents are the currents out of the sources, so their sign is turned, and each is
* averaged over whole clock periods.
let isupply = -i(vdda) - i(vdd)
let ilogic = -i(vdd)
let isupply_pd = -i(vdda_pd) - i(vdd_pd)
let ilogic_pd = -i(vdd_pd)
meas tran idd_code0 avg isupply from=24u to=30u
meas tran idd_code63 avg isupply from=34u to=40u
meas tran idd_code63_logic avg ilogic from=34u to=40u
meas tran idd_pd avg isupply_pd from=1u to=40u
meas tran idd_pd_logic avg ilogic_pd from=1u to=40u

* The figures are void unless the awake sequencer held its state and passed D, and XPD stayed in
* power-down with its clamp on.
meas tran bias_awake min v(bias_seq) from=0 to=40u
meas tran clamp_awake max v(clamp_iso) from=0 to=40u
meas tran code_low max v(code0) from=0 to=30u
meas tran code_high min v(code5) from=31u to=40u
meas tran rail_min min v(vdd_seq) from=0 to=40u
meas tran bias_pd max v(xpd.xanalog.pdb_a) from=0 to=40u
meas tran clamp_pd min v(xpd.clamp) from=0 to=40u
let awake = (bias_awake gt 0.8*vlogic) and (clamp_awake lt 0.1*vlogic)
let applied = (code_low lt 0.1*vlogic) and (code_high gt 0.9*vlogic)
let asleep = (bias_pd lt 0.1) and (clamp_pd gt 0.9*vlogic)
let void = 1 - (awake and applied and asleep)

let active_ua = idd_code0*1e6
if idd_code63*1e6 > active_ua
  let active_ua = idd_code63*1e6
end
let active_ua = active_ua + 1000*void
let active_vdd_ua = idd_code63_logic*1e6
let pd_na = idd_pd*1e9 + 1e6*void
let pd_vdd_na = idd_pd_logic*1e9
print active_ua active_vdd_ua pd_na pd_vdd_na void rail_min
.endc
.end
