* idac_top for the testbenches: idac_seqswitch and idac_analog as transistors, idac_seq as its RTL
* in Icarus
* ngspice loses the timestep on the kit's flip-flops after a rejected step, so the transient
* benches run the sequencer's RTL through d_cosim. The macro's own idac_top keeps the
* synthesised cells. The RTL's outputs follow VDD and not the switched VDD_SEQ, so in power-down
* they hold code 31 or 32 where the unpowered cells give 0 V. Nothing reads the code lines then,
* because the array's supply is cut.
.param logic_on=1

.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/idac_seq_cosim"]
* One threshold, because a band between in_low and in_high gives X on each edge, and 0 to X to 1
* clocks a flip-flop twice.
.model to_digital adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2})
* The outputs follow the logic supply, so they sit at 0 V when VDD is absent.
.model to_analog dac_bridge(out_low=0 out_high={vdd_logic*logic_on} t_rise=2n t_fall=2n)

.subckt idac_top_cosim VDDA VSSA VDD VSS IREF ISCALE D5 D4 D3 D2 D1 D0 PD CLK OUT
XSWITCH VDD VSS PD CLAMP_SEQ VDD_SEQ PD_SEQ CLAMP idac_seqswitch
AIN [CLK PD_SEQ D5 D4 D3 D2 D1 D0] [DCLK DPD DD5 DD4 DD3 DD2 DD1 DD0] to_digital
ASEQ [DCLK DPD DD5 DD4 DD3 DD2 DD1 DD0] [DBIAS DCLAMP DC5 DC4 DC3 DC2 DC1 DC0] seq_rtl
AOUT [DBIAS DCLAMP DC5 DC4 DC3 DC2 DC1 DC0] [BIAS_EN CLAMP_SEQ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
XANALOG VDDA VSSA VDD VSS IREF ISCALE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 BIAS_EN CLAMP OUT idac_analog
.ends idac_top_cosim
