// Sequencer behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module idac_seq_cosim (
    input  logic [7:0] pins_in,   // CLK, PD, D[5:0]
    output logic [7:0] pins_out   // BIAS_EN, CLAMP, CODE[5:0]
);

    idac_seq sequencer (
        .CLK    (pins_in[7]),
        .PD     (pins_in[6]),
        .D      (pins_in[5:0]),
        .BIAS_EN(pins_out[7]),
        .CLAMP  (pins_out[6]),
        .CODE   (pins_out[5:0])
    );

endmodule
