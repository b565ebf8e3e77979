// ==============================================================================
// dec_reset_tb.sv  Unknown outputs of the error correction after reset
// ==============================================================================
`timescale 1ns / 1ps

module dec_reset_tb;

    localparam real PERIOD = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] t1 = 'x, t2 = 'x, t3 = 'x;
    logic [6:0] t4 = 'x;
    logic [8:0] code;
    logic       clock_on = 1'b0;

    dec dut (.CLK(clk), .RST_N(rst_n), .T1(t1), .T2(t2), .T3(t3), .T4(t4), .CODE(code));

    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Checked instants
    // ------------------------------------------------------------------------
    int unknown = 0;
    int instants = 0;

    task automatic check(string when);
        int bad = 0;
        for (int k = 0; k < 9; k++)
            if (code[k] !== 1'b0 && code[k] !== 1'b1)
                bad++;
        if (bad > 0)
            $display("%0t ns, %s: CODE = %b", $time / 1000, when, code);
        unknown += bad;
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

    task automatic drive_known(int seed);
        int state = seed;
        t1 = $urandom(state) % 64;
        t2 = $urandom % 64;
        t3 = $urandom % 64;
        t4 = $urandom % 128;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // reset with the clock stopped and every input unknown
        #10 rst_n = 1'b0;
        #10 check("reset, clock stopped");

        // clock running in reset
        clock_on = 1'b1;
        check_periods(4, "reset, clock running");

        // release between edges with known inputs
        #(PERIOD * 0.37);
        drive_known(7);
        rst_n = 1'b1;
        check_periods(8, "after release");

        // reset again while running, inputs unknown
        #(PERIOD * 0.61);
        t1 = 'x; t2 = 'x; t3 = 'x; t4 = 'x;
        rst_n = 1'b0;
        #1 check("second reset, at once");
        check_periods(2, "second reset");

        // second release
        #(PERIOD * 0.13);
        drive_known(11);
        rst_n = 1'b1;
        check_periods(8, "after second release");

        $display("%0d instants checked", instants);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
