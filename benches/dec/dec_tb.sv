// ==============================================================================
// dec_tb.sv  Self-checking testbench of the error correction
// ==============================================================================
`timescale 1ns / 1ps

module dec_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam int LATENCY     = 4;     // periods from the start of sampling to CODE

    real period     = 200.0;            // +period_ns=, 5 MHz by default
    real code_delay = 0.3;              // share of a half period before a code is valid
    real code_hold  = 1.0;              // ns a code stays valid past its edge

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [5:0] t1 = 'x, t2 = 'x, t3 = 'x;
    logic [6:0] t4 = 'x;
    logic [8:0] code;
    logic       code_valid;

    dec dut (.CLK(clk), .RST_N(rst_n), .T1(t1), .T2(t2), .T3(t3), .T4(t4), .CODE(code), .CODE_VALID(code_valid));

    // ------------------------------------------------------------------------
    // Vectors
    // ------------------------------------------------------------------------
    logic [5:0] vector1 [$];
    logic [5:0] vector2 [$];
    logic [5:0] vector3 [$];
    logic [6:0] vector4 [$];
    int         expected [$];
    int         count = 0;

    function automatic logic [6:0] bits_of(string text, int width, int line_number);
        logic [6:0] value = '0;
        if (text.len() != width)
            $fatal(1, "line %0d: '%s' is not %0d bits", line_number, text, width);
        for (int k = 0; k < width; k++) begin
            if (text[k] != "0" && text[k] != "1")
                $fatal(1, "line %0d: '%s' is not a binary code", line_number, text);
            value[width - 1 - k] = (text[k] == "1");
        end
        return value;
    endfunction

    task automatic read_vectors(string path);
        int    file, fields, line_number, value;
        string line, text1, text2, text3, text4, rest;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file '%s'", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            text1 = "";
            fields = $sscanf(line, "%s %s %s %s %d %s", text1, text2, text3, text4, value, rest);
            if (fields <= 0 || text1.len() == 0 || text1[0] == "#")
                continue;
            if (fields != 5)
                $fatal(1, "line %0d: expected T1 T2 T3 T4 CODE, found %0d fields", line_number, fields);
            if (value < 0 || value > 511)
                $fatal(1, "line %0d: CODE %0d is outside 0 to 511", line_number, value);
            vector1.push_back(bits_of(text1, 6, line_number));
            vector2.push_back(bits_of(text2, 6, line_number));
            vector3.push_back(bits_of(text3, 6, line_number));
            vector4.push_back(bits_of(text4, 7, line_number));
            expected.push_back(value);
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "vector file '%s' holds no vectors", path);
    endtask

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    // Sample n is taken while CLK is high in period n, which starts at
    // start + n * period; earlier periods let the reset release.
    localparam int IDLE_PERIODS = 8;
    real start;

    task automatic run_clock(int periods);
        for (int k = 1; k <= periods; k++) begin
            #(k * period - $realtime) clk = 1'b1;
            #(period / 2) clk = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stage codes
    // ------------------------------------------------------------------------
    // Stage s holds its code for sample n from the edge at start + (n + s) half
    // periods until the next edge; outside that window it drives X, so a code
    // taken on the wrong edge fails.
    task automatic drive_stage(int stage);
        real first, half;
        half  = period / 2;
        first = start + stage * half + code_delay * half;
        #(first - $realtime);
        for (int n = 0; n < count; n++) begin
            case (stage)
                1: t1 = vector1[n];
                2: t2 = vector2[n];
                3: t3 = vector3[n];
                4: t4 = vector4[n];
            endcase
            #(half * (1.0 - code_delay) + code_hold);
            case (stage)
                1: t1 = 'x;
                2: t2 = 'x;
                3: t3 = 'x;
                4: t4 = 'x;
            endcase
            #(half * (1.0 + code_delay) - code_hold);
        end
    endtask

    // ------------------------------------------------------------------------
    // Check
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic check_codes();
        logic [8:0] want;
        #(start + LATENCY * period + period / 4 - $realtime);
        for (int n = 0; n < count; n++) begin
            want = expected[n];
            if (code !== want || code_valid !== 1'b1) begin
                failures++;
                if (failures <= 10)
                    $display("sample %0d: CODE %0d (%b), CODE_VALID %b, expected %0d", n, code, code, code_valid,
                             expected[n]);
            end
            #(period);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string path;
        real   period_ns;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no vector file given (+vectors=FILE)");
        if ($value$plusargs("period_ns=%f", period_ns))
            period = period_ns;
        read_vectors(path);
        start = IDLE_PERIODS * period;

        fork
            run_clock(IDLE_PERIODS + count + LATENCY + 1);
            begin
                #(period / 4) rst_n = 1'b0;
                #(period) rst_n = 1'b1;
            end
            drive_stage(1);
            drive_stage(2);
            drive_stage(3);
            drive_stage(4);
            check_codes();
        join

        $display("%0d vectors checked at a %0.1f ns period", count, period);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
