// =============================================================================
// logic_reset_test.sv        Unknown outputs of rotdsm_logic after RST_N
// =============================================================================
`timescale 1ns / 1ps

module logic_reset_test;

    localparam real CLOCK_NS     = 15.625;
    localparam real SCLK_HALF_NS = 62.5;
    localparam int  HELD_CLOCKS  = 300;
    localparam int  TEST_CLOCKS  = 4200;

    logic              clk   = 1'b0;
    logic              rst_n = 1'b1;
    logic [6:0]        q     = 7'b0001111;
    logic              test  = 1'b0;
    logic              sclk  = 1'b0;
    logic              cs_n  = 1'b1;
    logic              sdi   = 1'b0;
    logic              sdo;
    logic signed [3:0] code;
    logic              rst;

    always #(CLOCK_NS / 2) clk = ~clk;

    rotdsm_logic dut (
        .clk(clk), .rst_n(rst_n), .q(q), .test(test), .sclk(sclk),
        .cs_n(cs_n), .sdi(sdi), .sdo(sdo), .code(code), .rst(rst));

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // Every output bit is looked at half a clock after each edge, from just
    // after RST_N falls; each bit that is ever x or z counts once.
    logic [5:0] outputs;
    logic [5:0] seen_unknown = '0;
    logic       checking     = 1'b0;
    int         unknown_outputs;

    assign outputs = {sdo, rst, code};

    task automatic check_outputs();
        for (int k = 0; k < 6; k++)
            if ($isunknown(outputs[k]) && !seen_unknown[k]) begin
                seen_unknown[k] = 1'b1;
                $display("unknown output bit %0d ({sdo, rst, code}) = %b at %0t", k, outputs[k], $time);
            end
    endtask

    always @(clk) if (checking) begin
        #(CLOCK_NS / 4);
        check_outputs();
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b0;
        #1.0;
        checking = 1'b1;
        check_outputs();
        repeat (8) @(posedge clk);
        rst_n = 1'b1;

        // Inputs held
        repeat (HELD_CLOCKS) @(posedge clk);

        // A test and a read frame
        test = 1'b1;
        repeat (TEST_CLOCKS) @(posedge clk);
        cs_n = 1'b0;
        for (int k = 0; k < 18; k++) begin
            #(SCLK_HALF_NS);
            sclk = 1'b1;
            #(SCLK_HALF_NS);
            sclk = 1'b0;
        end
        #(SCLK_HALF_NS);
        cs_n = 1'b1;
        test = 1'b0;
        repeat (32) @(posedge clk);

        unknown_outputs = 0;
        for (int k = 0; k < 6; k++) unknown_outputs += int'(seen_unknown[k]);
        if (dut.valid !== 1'b1) $display("test did not complete, valid = %b", dut.valid);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
