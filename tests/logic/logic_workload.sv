// =============================================================================
// logic_workload.sv        Switching activity of rotdsm_logic for power
// =============================================================================
`timescale 1ns / 1ps

module logic_workload #(parameter string PARAMETERS = "model.params");

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam real CLOCK_NS       = 15.625;
    localparam real SCLK_HALF_NS   = 62.5;
    localparam real Q_DELAY_NS     = 0.2;
    localparam real PI             = 3.14159265358979323846;
    localparam real AMPLITUDE_V    = 0.25;
    localparam int  RECORD_CLOCKS  = 4096;
    localparam int  TONE_BIN       = 67;
    localparam int  SETTLE_CLOCKS  = 64;
    localparam int  TEST_CLOCKS    = 4200;
    localparam int  READ_BITS      = 18;

    // -------------------------------------------------------------------------
    // Model and logic
    // -------------------------------------------------------------------------
    logic              clk   = 1'b0;
    logic              rst_n = 1'b1;
    logic              test  = 1'b0;
    logic              sclk  = 1'b0;
    logic              cs_n  = 1'b1;
    logic              sdi   = 1'b0;
    real               vin   = 0.0;
    logic [6:0]        q_model;
    logic [6:0]        q_delayed = 7'b0001111;
    logic              sdo;
    logic              rst;
    logic signed [3:0] code;

    always #(CLOCK_NS / 2) clk = ~clk;

    rotdsm_model #(.PARAMETERS(PARAMETERS)) model (
        .clk(clk), .test(test), .rst(rst), .vin(vin), .q(q_model));

    always @(q_model) q_delayed <= #(Q_DELAY_NS) q_model;

    rotdsm_logic dut (
        .clk(clk), .rst_n(rst_n), .q(q_delayed), .test(test), .sclk(sclk),
        .cs_n(cs_n), .sdi(sdi), .sdo(sdo), .code(code), .rst(rst));

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // vin changes just after each falling edge, so the model, which takes it
    // on the rising edge, sees one sample of the tone a clock.
    string workload, dump_name;
    int    clocks;
    int    failures = 0;

    task automatic tone_clock();
        @(negedge clk);
        #1.0;
        vin = AMPLITUDE_V * $sin(2.0 * PI * TONE_BIN * clocks / RECORD_CLOCKS);
        clocks++;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", workload)) $fatal(1, "logic_workload: +case=NAME is missing");
        if (!$value$plusargs("vcd=%s", dump_name)) $fatal(1, "logic_workload: +vcd=FILE is missing");
        if (workload != "operation" && workload != "test")
            $fatal(1, "logic_workload: unknown case '%s'", workload);

        // Reset and settling, left out of the record
        repeat (4) @(posedge clk);
        rst_n = 1'b0;
        repeat (8) @(posedge clk);
        rst_n = 1'b1;
        clocks = 0;
        repeat (SETTLE_CLOCKS) tone_clock();

        $dumpfile(dump_name);
        $dumpvars(0, dut);

        if (workload == "operation") begin
            // Conversion of the tone, TEST low and no frame
            repeat (RECORD_CLOCKS) tone_clock();
            if (rst) begin
                failures++;
                $display("FAIL operation: rst high at the end of the tone");
            end
        end else begin
            // One whole offset test, then a read frame
            vin  = 0.0;
            test = 1'b1;
            repeat (TEST_CLOCKS) @(posedge clk);
            if (dut.valid !== 1'b1) begin
                failures++;
                $display("FAIL test: valid %b after %0d clocks", dut.valid, TEST_CLOCKS);
            end
            cs_n = 1'b0;
            for (int k = 0; k < READ_BITS; k++) begin
                #(SCLK_HALF_NS);
                sclk = 1'b1;
                #(SCLK_HALF_NS);
                sclk = 1'b0;
            end
            #(SCLK_HALF_NS);
            cs_n = 1'b1;
            test = 1'b0;
            repeat (16) @(posedge clk);
        end

        $dumpflush;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
