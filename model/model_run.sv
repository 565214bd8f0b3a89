// ==============================================================================
// model_run.sv        Vector runner of the loop model and the logic
// ==============================================================================
`timescale 1ps / 1fs

module model_run;

    localparam real HALF_PERIOD = 7812.5;

    logic              clk = 1'b0;
    logic              test = 1'b0;
    logic              rst_n = 1'b0;
    logic              rst;
    logic [6:0]        q;
    logic signed [3:0] code;
    logic              sdo;
    real               vin = 0.0;

    rotdsm_model #(.PARAMETERS("model.params")) loop_model (
        .clk(clk), .test(test), .rst(rst), .vin(vin), .q(q));

    rotdsm_logic digital (
        .clk(clk), .rst_n(rst_n), .q(q), .test(test),
        .sclk(1'b0), .cs_n(1'b1), .sdi(1'b0), .sdo(sdo),
        .code(code), .rst(rst));

    always #(HALF_PERIOD) clk = ~clk;

    // --------------------------------------------------------------------------
    // Vectors
    // --------------------------------------------------------------------------
    // Input line per clock: vin (V) test rst, where rst 1 holds RST_N low.
    // Output line per clock: q6..q0, the logic's code, then v and x1 at the
    // rising edge and the logic's rst.
    int    inputs, outputs;
    int    clocks = 0;
    string input_name, output_name;

    function automatic bit next_vector();
        real value;
        int  test_bit, reset_bit;
        int  count = $fscanf(inputs, "%f %d %d\n", value, test_bit, reset_bit);
        if (count <= 0) return 0;
        if (count != 3) $fatal(1, "model_run: %s: vector %0d is not 'vin test rst'", input_name, clocks);
        vin   = value;
        test  = test_bit != 0;
        rst_n = reset_bit == 0;
        return 1;
    endfunction

    initial begin
        if (!$value$plusargs("in=%s", input_name))  $fatal(1, "model_run: +in=FILE is missing");
        if (!$value$plusargs("out=%s", output_name)) $fatal(1, "model_run: +out=FILE is missing");
        inputs = $fopen(input_name, "r");
        if (inputs == 0) $fatal(1, "model_run: cannot open %s", input_name);
        outputs = $fopen(output_name, "w");
        if (outputs == 0) $fatal(1, "model_run: cannot open %s", output_name);
        if (!next_vector()) $fatal(1, "model_run: %s holds no vector", input_name);

        // outputs are read three quarters into the period, after the logic's
        // falling edge, and the next vector is applied there
        forever begin
            @(posedge clk);
            #(1.5 * HALF_PERIOD);
            $fwrite(outputs, "%b %0d %.6e %.6e %0d\n", q, code,
                    loop_model.v_sampled, loop_model.x1_sampled, rst);
            clocks++;
            if (!next_vector()) break;
        end

        $fclose(outputs);
        $fclose(inputs);
        $display("clocks = %0d", clocks);
        $display("offset_word = %0d", digital.offset_word);
        $display("valid = %0d", digital.valid);
        $display("pass = %0d", digital.pass);
        $finish;
    end

endmodule
