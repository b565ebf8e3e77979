// ==============================================================================
// dec.sv  Digital error correction of the 9-bit pipeline
// ==============================================================================
module dec (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [5:0] T1,
    input  logic [5:0] T2,
    input  logic [5:0] T3,
    input  logic [6:0] T4,
    output logic [8:0] CODE,
    output logic       CODE_VALID
);

    // Every bit is counted, so a bubble in a thermometer code costs one step
    // and never a wrong power of two.
    function automatic logic [2:0] ones(input logic [6:0] bits);
        logic [2:0] count;
        count = '0;
        for (int k = 0; k < 7; k++)
            count = count + {2'b0, bits[k]};
        return count;
    endfunction

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    // RST_N clears every register at once but is released through two
    // registers on the rising edge, so it may be deasserted at any time.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    // Each code is taken on the edge that ends its valid half period: stages
    // one and three (valid while CLK is low) on the rising edge, stages two
    // and four (valid while CLK is high) on the falling edge.
    logic [5:0] stage1, stage3;
    logic [5:0] stage2;
    logic [6:0] stage4;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            stage1 <= '0;
            stage3 <= '0;
        end else begin
            stage1 <= T1;
            stage3 <= T3;
        end

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            stage2 <= '0;
            stage4 <= '0;
        end else begin
            stage2 <= T2;
            stage4 <= T4;
        end

    // ------------------------------------------------------------------------
    // Alignment
    // ------------------------------------------------------------------------
    // Stage one waits a whole period and stage two half a period, so that
    // stages one to three add up on the next rising edge. Stage four's count
    // waits half a period beside that sum and is added one edge later,
    // because the count and the 9-bit add together did not fit in half a
    // period at the slow corner.
    logic [2:0] digit1, digit2, digit4;
    logic [8:0] partial;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            digit1 <= '0;
            digit2 <= '0;
        end else begin
            digit1 <= ones({1'b0, stage1});
            digit2 <= ones({1'b0, stage2});
        end

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            partial <= '0;
            digit4  <= '0;
        end else begin
            partial <= {digit1, 6'b0} + {1'b0, digit2, 4'b0} + {4'b0, ones({1'b0, stage3}), 2'b0};
            digit4  <= ones(stage4);
        end

    // ------------------------------------------------------------------------
    // Valid flag
    // ------------------------------------------------------------------------
    // Stage one's code is the first of a sample to be captured, and the
    // other three follow it. The flag starts beside it and moves with it
    // through digit1 and partial, so it is set for exactly those samples whose
    // four codes were all captured after the release.
    logic [2:0] filled;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) filled <= '0;
        else          filled <= {filled[1:0], 1'b1};

    // ------------------------------------------------------------------------
    // Sum
    // ------------------------------------------------------------------------
    // CODE is held at 0 until the flag is through, because the sums before it
    // mix reset values with live codes.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            CODE       <= '0;
            CODE_VALID <= 1'b0;
        end else begin
            CODE       <= filled[2] ? partial + {6'b0, digit4} : '0;
            CODE_VALID <= filled[2];
        end

endmodule
