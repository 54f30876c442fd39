// Self-checking testbench of the wake-up sequencer against a cycle model of its sequence.
`timescale 1ns / 1ps

module idac_seq_tb;

    localparam int PERIOD       = 1000;
    localparam int COUNT_EDGE   = 2;                  // two synchroniser flip-flops
    localparam int RELEASE_EDGE = COUNT_EDGE + 9;     // clamp released after the bias phase
    localparam int CODE_EDGE    = RELEASE_EDGE + 1;   // D applied a clock later

    logic       CLK = 0;
    logic       PD  = 0;
    logic [5:0] D   = 0;
    logic       BIAS_EN, CLAMP;
    logic [5:0] CODE;

    int seed = 7;
    int checks, failures;

    idac_seq dut (.*);

    // REFERENCE MODEL
    int edges;  // rising CLK edges since PD fell, held at CODE_EDGE

    always @(posedge CLK or posedge PD)
        if (PD)
            edges <= 0;
        else if (edges < CODE_EDGE)
            edges <= edges + 1;

    wire       expect_bias_en = !PD;
    wire       expect_clamp   = edges < RELEASE_EDGE;
    wire [5:0] expect_code    = edges < CODE_EDGE ? (D[5] ? 6'd32 : 6'd31) : D;

    // CHECKS AND STIMULUS
    task automatic check(string step);
        checks++;
        if ({BIAS_EN, CLAMP, CODE} !== {expect_bias_en, expect_clamp, expect_code}) begin
            failures++;
            if (failures <= 20)
                $display("%0t, %s, %0d edges after PD: BIAS_EN %b CLAMP %b CODE %0d, expected %b %b %0d",
                         $time, step, edges, BIAS_EN, CLAMP, CODE,
                         expect_bias_en, expect_clamp, expect_code);
        end
    endtask

    // Each period starts and ends at a falling edge.
    task automatic clock(int count = 1);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1;
            #1 check("rising edge");
            #(PERIOD / 2 - 1) CLK = 0;
        end
    endtask

    task automatic set_pd(logic value);
        PD = value;
        #1 check(value ? "PD rise" : "PD fall");
    endtask

    task automatic set_d(logic [5:0] value);
        D = value;
        #1 check("D change");
    endtask

    function automatic logic [5:0] random_code();
        return $random(seed);
    endfunction

    task automatic wake_up();
        set_pd(1);
        clock();
        set_pd(0);
        clock(CODE_EDGE);
    endtask

    // Out of power-down with a random D, stopped after state clocks
    task automatic enter_state(int state);
        set_pd(1);
        clock();
        set_pd(0);
        set_d(random_code());
        clock(state);
    endtask

    // PD rises start ns into the period after state clocks and stays up for two clocks.
    task automatic pd_in_state(int state, int start);
        enter_state(state);
        fork
            clock(2);
            #start set_pd(1);
        join
        set_pd(0);
        clock(CODE_EDGE + 1);
    endtask

    // The same with a PD pulse shorter than a clock
    task automatic pulse_in_state(int state, int start, int width);
        enter_state(state);
        fork
            clock(CODE_EDGE + 2);
            begin
                #start set_pd(1);
                #width set_pd(0);
            end
        join
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-DOWN
        set_pd(1);
        set_d(random_code());
        clock(3);

        // NORMAL RELEASE
        // D moves in both phases of every clock and must reach CODE only a clock after release.
        set_pd(0);
        repeat (CODE_EDGE + 3)
            fork
                clock();
                begin
                    #250 set_d(random_code());
                    #500 set_d(random_code());
                end
            join
        for (int code = 0; code < 64; code++) begin
            set_d(code);
            clock();
        end

        // PD IN EVERY STATE
        // Starts of 250 ns and 750 ns fall in the low and the high phase. A pulse of 400 ns from
        // 250 ns spans a rising edge.
        for (int state = 0; state <= CODE_EDGE + 2; state++) begin
            pd_in_state(state, 250);
            pd_in_state(state, 750);
            pulse_in_state(state, 250, 100);
            pulse_in_state(state, 750, 100);
            pulse_in_state(state, 250, 400);
            pulse_in_state(state, 750, 2);
        end

        // CLOCK STOPPED AFTER RELEASE
        wake_up();
        repeat (100) begin
            #($unsigned($random(seed)) % 5000 + 2);
            set_d(random_code());
        end
        set_pd(1);
        repeat (5) set_d(random_code());
        set_pd(0);
        repeat (5) set_d(random_code());
        clock(CODE_EDGE + 2);
        repeat (5) set_d(random_code());

        $display("failures = %0d", failures);
        $display("idac_seq_tb finished after %0d checks", checks);
        $finish;
    end

endmodule
