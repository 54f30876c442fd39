// Reset test of the wake-up sequencer with unknown inputs before power-down and on the held code.
`timescale 1ns / 1ps

module idac_seq_reset_tb;

    localparam int PERIOD       = 1000;
    localparam int CODE_EDGE    = 2 + 10;  // synchroniser, bias phase and the clock after release

    logic       CLK = 1'bx;
    logic       PD  = 1'bx;
    logic [5:0] D   = 'x;
    logic       BIAS_EN, CLAMP;
    logic [5:0] CODE;

    int  seed = 7;
    bit  reset_seen;  // PD has been high
    int  edges;       // rising CLK edges since PD fell
    int  checks, unknowns;

    idac_seq dut (.*);

    // CHECKS AND STIMULUS
    task automatic check(string step);
        bit code_applied = reset_seen && edges >= CODE_EDGE;

        checks++;

        // Icarus 13 returns 1 from $isunknown of any concatenation, so each signal is tested alone.
        if (reset_seen && ($isunknown(BIAS_EN) || $isunknown(CLAMP)))
            report(step, "BIAS_EN or CLAMP unknown");
        // The held code follows D[5], so it can only be known when D[5] is.
        if ((CLAMP === 1'b1 || (reset_seen && !code_applied)) && !$isunknown(D[5]) && $isunknown(CODE))
            report(step, "CODE unknown before D is applied");
        if (code_applied && CODE !== D)
            report(step, "CODE differs from D once applied");
    endtask

    task automatic report(string step, string problem);
        unknowns++;
        if (unknowns <= 20)
            $display("%0t, %s: %s (BIAS_EN %b CLAMP %b CODE %b D %b)",
                     $time, step, problem, BIAS_EN, CLAMP, CODE, D);
    endtask

    task automatic clock(int count = 1);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1;
            edges = PD === 1'b0 ? edges + 1 : 0;
            #1 check("rising edge");
            #(PERIOD / 2 - 1) CLK = 0;
        end
    endtask

    task automatic set_pd(logic value);
        PD = value;
        if (PD !== 1'b0)
            edges = 0;
        if (PD === 1'b1)
            reset_seen = 1;
        #1 check("PD change");
    endtask

    task automatic set_d(logic [5:0] value);
        D = value;
        #1 check("D change");
    endtask

    function automatic logic [5:0] random_code();
        return $random(seed);
    endfunction

    // X on D[4:0] through power-down and the bias phase, then a known D two clocks before it
    // applies. D[5] stays known, because the held code is the midscale code on D's side of zero.
    task automatic wake_up_with_unknown_d();
        set_d({1'($random(seed)), 5'bx});
        clock(2);
        set_pd(0);
        clock(CODE_EDGE - 2);
        set_d(random_code());
        clock(4);
        repeat (10) set_d(random_code());
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // UNKNOWN START
        // CLK leaves X with a rising edge, and PD is X at the first edges.
        #100 check("start");
        CLK = 1;
        #1 check("CLK out of X");
        #(PERIOD / 2 - 1) CLK = 0;
        clock(3);
        set_pd(0);
        clock(3);

        // FIRST POWER-DOWN
        set_pd(1);
        wake_up_with_unknown_d();

        // POWER-DOWN AFTER RELEASE
        clock(2);
        set_pd(1);
        wake_up_with_unknown_d();

        $display("reset_unknowns = %0d", unknowns);
        $display("idac_seq_reset_tb finished after %0d checks", checks);
        $finish;
    end

endmodule
