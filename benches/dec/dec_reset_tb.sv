// ==============================================================================
// dec_reset_tb.sv  Error-correction outputs through reset and release
// ==============================================================================
`timescale 1ns / 1ps

module dec_reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real PERIOD      = 200.0;
    localparam real CODE_DELAY  = 0.15;  // share of a period from the opening edge to a new code
    localparam int  SYNC_EDGES  = 2;     // rising edges from RST_N high to the registers' release
    localparam int  LATENCY     = 4;     // periods from the start of sampling to CODE
    localparam int  SAMPLES     = 48;
    localparam int  SHOWN       = 10;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] t1 = 'x, t2 = 'x, t3 = 'x;
    logic [6:0] t4 = 'x;
    logic [8:0] code;
    logic       code_valid;
    logic       clock_on = 1'b0;

    dec dut (.CLK(clk), .RST_N(rst_n), .T1(t1), .T2(t2), .T3(t3), .T4(t4), .CODE(code), .CODE_VALID(code_valid));

    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // Period k starts at rising edge k, counted from the start of the clock.
    int edges = 0;

    always @(posedge clk)
        edges++;

    // ------------------------------------------------------------------------
    // Stage codes
    // ------------------------------------------------------------------------
    // Sample n is taken while CLK is high in period n. Its stage-one code is
    // driven while CLK is low in period n, stage two high and stage three low
    // in period n+1, and stage four high in period n+2, as the stages do.
    logic [5:0] codes1 [SAMPLES];
    logic [5:0] codes2 [SAMPLES];
    logic [5:0] codes3 [SAMPLES];
    logic [6:0] codes4 [SAMPLES];
    bit         driving = 1'b0;

    task automatic draw_codes(int seed);
        void'($urandom(seed));
        for (int n = 0; n < SAMPLES; n++) begin
            codes1[n] = $urandom % 64;
            codes2[n] = $urandom % 64;
            codes3[n] = $urandom % 64;
            codes4[n] = $urandom % 128;
        end
    endtask

    function automatic int sample_of(int n);
        if (n < 0 || n >= SAMPLES)
            $fatal(1, "sample %0d is outside the %0d drawn", n, SAMPLES);
        return n;
    endfunction

    function automatic int expected_code(int n);
        int k = sample_of(n);
        return 64 * $countones(codes1[k]) + 16 * $countones(codes2[k]) + 4 * $countones(codes3[k])
               + $countones(codes4[k]);
    endfunction

    always @(negedge clk) begin
        #(PERIOD * CODE_DELAY);
        if (driving) begin
            t1 = codes1[sample_of(edges)];
            t3 = codes3[sample_of(edges - 1)];
        end
    end

    always @(posedge clk) begin
        #(PERIOD * CODE_DELAY);
        if (driving) begin
            t2 = codes2[sample_of(edges - 1)];
            t4 = codes4[sample_of(edges - 2)];
        end
    end

    // ------------------------------------------------------------------------
    // Checked instants
    // ------------------------------------------------------------------------
    // Before the first valid code CODE must read 0 with CODE_VALID low. From
    // the rising edge SYNC_EDGES + LATENCY after RST_N rises, CODE_VALID is
    // high and CODE is the code of the sample taken LATENCY periods earlier.
    int unknown = 0;
    int valid_errors = 0;
    int instants = 0;
    int release_edge = -1;

    task automatic check(string when);
        int         bad = 0;
        int         first_valid;
        logic [8:0] want_code = '0;
        logic       want_valid = 1'b0;

        for (int k = 0; k < 9; k++)
            if (code[k] !== 1'b0 && code[k] !== 1'b1)
                bad++;
        if (code_valid !== 1'b0 && code_valid !== 1'b1)
            bad++;
        if (bad > 0)
            $display("%0t ns, %s: CODE = %b, CODE_VALID = %b", $time / 1000, when, code, code_valid);
        unknown += bad;

        first_valid = release_edge + SYNC_EDGES + LATENCY;
        if (rst_n === 1'b1 && edges >= first_valid) begin
            want_code  = expected_code(edges - LATENCY);
            want_valid = 1'b1;
        end
        if (code !== want_code || code_valid !== want_valid) begin
            valid_errors++;
            if (valid_errors <= SHOWN)
                $display("%0t ns, %s, edge %0d after release: CODE = %0d, CODE_VALID = %b, expected %0d and %b",
                         $time / 1000, when, edges - release_edge, code, code_valid, want_code, want_valid);
        end
        instants++;
    endtask

    // Two checks a period: a quarter period after the rising edge and a
    // quarter period before the next one.
    task automatic check_periods(int periods, string when);
        @(posedge clk);
        repeat (periods) begin
            #(PERIOD / 4) check(when);
            #(PERIOD / 2) check(when);
            @(posedge clk);
        end
    endtask

    task automatic release_reset();
        release_edge = edges;
        driving = 1'b1;
        rst_n = 1'b1;
    endtask

    task automatic reset_running();
        driving = 1'b0;
        t1 = 'x; t2 = 'x; t3 = 'x; t4 = 'x;
        rst_n = 1'b0;
    endtask

    always @(posedge code_valid)
        #1 $display("%0t ns: CODE_VALID rose on edge %0d after release with CODE = %0d", $time / 1000,
                 edges - release_edge, code);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        draw_codes(7);

        // reset with the clock stopped and every input unknown
        #10 rst_n = 1'b0;
        #10 check("reset, clock stopped");

        // clock running in reset
        clock_on = 1'b1;
        check_periods(4, "reset, clock running");

        // release while CLK is high
        #(PERIOD * 0.37);
        release_reset();
        check_periods(10, "after release");

        // reset again while running, inputs unknown
        #(PERIOD * 0.61);
        reset_running();
        #1 check("second reset, at once");
        check_periods(2, "second reset");

        // second release while CLK is low
        #(PERIOD * 0.71);
        release_reset();
        check_periods(10, "after second release");

        $display("%0d instants checked", instants);
        $display("unknown_outputs = %0d", unknown);
        $display("valid_errors = %0d", valid_errors);
        $finish;
    end

endmodule
