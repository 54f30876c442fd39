// Wake-up sequencer and code hold for the current DAC.
module idac_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic [5:0] D,
    output logic       BIAS_EN,
    output logic       CLAMP,
    output logic [5:0] CODE
);

    localparam logic [5:0] MIDSCALE    = 6'd31;
    localparam logic [3:0] BIAS_CLOCKS = 4'd12;  // the loop settles about 10 us after BIAS_EN

    logic [1:0] release_sync;  // PD release synchroniser
    logic [3:0] bias_count;    // clocks of the bias phase
    logic       released;

    // PD SYNCHRONISER
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign BIAS_EN = release_sync[1];

    // BIAS PHASE
    // The count stops at BIAS_CLOCKS and never wraps. The clamp then stays released until PD.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            bias_count <= '0;
        else if (BIAS_EN && !released)
            bias_count <= bias_count + 4'd1;
    end

    assign released = (bias_count == BIAS_CLOCKS);
    assign CLAMP    = !released;

    // CODE HOLD
    // D bypasses the registers after release. It has no setup or hold to CLK, and a stopped
    // clock does not freeze the code.
    assign CODE = released ? D : MIDSCALE;

endmodule
