// Wake-up sequencer and code hold for the current DAC.
module idac_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic [5:0] D,
    output logic       BIAS_EN,
    output logic       CLAMP,
    output logic [5:0] CODE
);

    localparam logic [3:0] CLAMP_CLOCKS = 4'd9;  // counted from the synchroniser's second edge
    localparam logic [3:0] CODE_CLOCKS  = 4'd10; // D a clock after the clamp, with OUT connected

    logic [1:0] release_sync;  // PD release synchroniser
    logic [3:0] bias_count;    // clocks of the bias phase
    logic       clamp_off;
    logic       code_on;
    logic [5:0] hold_code;     // midscale on the side of D

    // PD SYNCHRONISER
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // The bias follows PD without waiting for the synchroniser, which only starts the count, so the
    // bias lines and the loop get at least ten clock periods before the clamp opens.
    assign BIAS_EN = !PD;

    // BIAS PHASE
    // The count stops at CODE_CLOCKS and never wraps. The clamp then stays released until PD.
    // D waits a clock after the clamp, because a code step while the output switch is still
    // closing drives SUM away from OUT faster than the parking followers can hold it.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            bias_count <= '0;
        else if (release_sync[1] && !code_on)
            bias_count <= bias_count + 4'd1;
    end

    assign clamp_off = (bias_count >= CLAMP_CLOCKS);
    assign code_on   = (bias_count == CODE_CLOCKS);
    assign CLAMP     = !clamp_off;

    // CODE HOLD
    // Until D is applied the array holds the midscale code on D's side of zero, 31 or 32, so the
    // half LSB that OUT carries for the clock after release lies between zero and the final value.
    // D bypasses the registers once applied. It has no setup or hold to CLK, and a stopped clock
    // does not freeze the code.
    assign hold_code = D[5] ? 6'd32 : 6'd31;
    assign CODE      = code_on ? D : hold_code;

endmodule
