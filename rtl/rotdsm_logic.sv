// =============================================================================
// rotdsm_logic.sv        Code register, overload reset, offset test, serial port
// =============================================================================
`timescale 1ns / 1ps

module rotdsm_logic #(
    parameter int FULL_SCALE_UV         = 500000,
    // The TEST short sits at the taps halfway along Rin, so opamp1's offset
    // reaches the code as (2/Rin + 7/Ru1) / (1/Rin + 7/Ru1) = 3/2 times its
    // input-referred value with Ru1 = 7 Rin. The word divides that gain out.
    parameter int TEST_GAIN_NUMERATOR   = 3,
    parameter int TEST_GAIN_DENOMINATOR = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [6:0]        q,
    input  logic              test,
    input  logic              sclk,
    input  logic              cs_n,
    input  logic              sdi,
    output logic              sdo,
    output logic signed [3:0] code,
    output logic              rst
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam int         WAIT_CLOCKS = 64;
    localparam int         SUM_CODES   = 4096;
    localparam int         WORD_UV     = 10;
    localparam int         FRAME_BITS  = 33;
    localparam logic [3:0] FULL_RUN    = 4'd8;

    // One code unit is FULL_SCALE/7, so the offset word is
    // sum * FULL_SCALE_UV * TEST_GAIN_DENOMINATOR
    //     / (7 * SUM_CODES * WORD_UV * TEST_GAIN_NUMERATOR),
    // taken as NUMERATOR/DENOMINATOR.
    localparam int SCALE       = 7 * SUM_CODES * WORD_UV * TEST_GAIN_NUMERATOR;
    localparam int VOLTS       = FULL_SCALE_UV * TEST_GAIN_DENOMINATOR;
    localparam int COMMON      = gcd(VOLTS, SCALE);
    localparam int NUMERATOR   = VOLTS / COMMON;
    localparam int DENOMINATOR = SCALE / COMMON;
    localparam int WORD_RANGE  = $clog2(VOLTS / (WORD_UV * TEST_GAIN_NUMERATOR) + 2) + 1;
    localparam int WHOLE_BITS  = WORD_RANGE > 17 ? WORD_RANGE : 17;
    localparam int PART_BITS   = DENOMINATOR > 1 ? $clog2(DENOMINATOR) : 1;
    localparam int STEP_BITS   = $clog2(WAIT_CLOCKS + SUM_CODES + 2);

    localparam logic [8*WHOLE_BITS-1:0] WHOLE_TABLE = whole_table();
    localparam logic [8*PART_BITS-1:0]  PART_TABLE  = part_table();

    localparam logic signed [15:0] RESET_LOW  = -16'sd800;
    localparam logic signed [15:0] RESET_HIGH = 16'sd800;

    localparam logic signed [WHOLE_BITS-1:0] WORD_MAX = 32767;
    localparam logic signed [WHOLE_BITS-1:0] WORD_MIN = -32768;

    function automatic int gcd(input int a, input int b);
        int x, y, t;
        x = a;
        y = b;
        while (y != 0) begin
            t = x % y;
            x = y;
            y = t;
        end
        return x;
    endfunction

    function automatic int floor_div(input int a, input int b);
        int quotient;
        quotient = a / b;
        if (a % b != 0 && a < 0) quotient = quotient - 1;
        return quotient;
    endfunction

    // Whole and fractional part of one code's share of the word, for the
    // codes -7, -5 ... +7 in the order of their count of ones.
    function automatic logic [8*WHOLE_BITS-1:0] whole_table();
        logic [8*WHOLE_BITS-1:0] table_bits;
        for (int ones = 0; ones < 8; ones++)
            table_bits[ones*WHOLE_BITS +: WHOLE_BITS] =
                WHOLE_BITS'(floor_div((2 * ones - 7) * NUMERATOR, DENOMINATOR));
        return table_bits;
    endfunction

    function automatic logic [8*PART_BITS-1:0] part_table();
        logic [8*PART_BITS-1:0] table_bits;
        for (int ones = 0; ones < 8; ones++)
            table_bits[ones*PART_BITS +: PART_BITS] =
                PART_BITS'((2 * ones - 7) * NUMERATOR
                           - floor_div((2 * ones - 7) * NUMERATOR, DENOMINATOR) * DENOMINATOR);
        return table_bits;
    endfunction

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Code register
    // -------------------------------------------------------------------------
    // Q is registered on the falling edge, midway through its valid window.
    // Only this register and the overload reset use that edge, so the rest
    // of the logic, on the rising edge, needs no inverted clock.
    logic [2:0] ones;
    logic [2:0] ones_count;

    always_comb begin
        ones_count = '0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            ones_count = ones_count + 3'(q[bit_index]);
    end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) ones <= 3'd4;
        else          ones <= ones_count;

    // code = 2 * ones - 7
    assign code = {~ones[2], ones[1:0], 1'b1};

    // -------------------------------------------------------------------------
    // Overload reset
    // -------------------------------------------------------------------------
    // Eight samples in a row of q6 high (+7) or of q0 low (-7) set the first
    // of two flags on the next falling edge. The counters and flags release
    // with RST_N itself, as the transistor benches' gates do, and can only
    // start from zero, so a release near an edge costs at most one sample.
    logic [3:0] high_run;
    logic [3:0] low_run;
    logic [1:0] overload;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            high_run <= '0;
            low_run  <= '0;
            overload <= '0;
        end else begin
            if (!q[6])                     high_run <= '0;
            else if (high_run != FULL_RUN) high_run <= high_run + 4'd1;

            if (q[0])                      low_run <= '0;
            else if (low_run != FULL_RUN)  low_run <= low_run + 4'd1;

            overload <= {overload[0], high_run == FULL_RUN || low_run == FULL_RUN};
        end

    assign rst = !rst_n || overload[0] || overload[1];

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------
    logic [2:0] test_sync;
    logic [2:0] sclk_sync;
    logic [2:0] select_sync;
    logic [1:0] sdi_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_sync   <= 3'b000;
            sclk_sync   <= 3'b000;
            select_sync <= 3'b111;
            sdi_sync    <= 2'b00;
        end else begin
            test_sync   <= {test_sync[1:0], test};
            sclk_sync   <= {sclk_sync[1:0], sclk};
            select_sync <= {select_sync[1:0], cs_n};
            sdi_sync    <= {sdi_sync[0], sdi};
        end

    logic test_on, test_start;
    logic sclk_rise, sclk_fall;
    logic frame_on, frame_start, frame_end;
    logic serial_in;

    assign test_on     = test_sync[1];
    assign test_start  = test_sync[1] && !test_sync[2];
    assign sclk_rise   = sclk_sync[1] && !sclk_sync[2];
    assign sclk_fall   = !sclk_sync[1] && sclk_sync[2];
    assign frame_on    = !select_sync[1];
    assign frame_start = !select_sync[1] && select_sync[2];
    assign frame_end   = select_sync[1] && !select_sync[2];
    assign serial_in   = sdi_sync[1];

    // -------------------------------------------------------------------------
    // Offset test
    // -------------------------------------------------------------------------
    // Each code adds its share of the word as a whole part and a fraction of
    // DENOMINATOR, so the sum needs no multiplier and no divider. The fraction
    // starts at one half, so the whole part ends rounded to nearest, with
    // halves rounded up.
    localparam int LAST_SUM = WAIT_CLOCKS + SUM_CODES - 1;
    localparam int SATURATE = WAIT_CLOCKS + SUM_CODES;
    localparam int COMPARE  = WAIT_CLOCKS + SUM_CODES + 1;

    localparam logic [PART_BITS-1:0] HALF = PART_BITS'(DENOMINATOR / 2);

    logic                          running;
    logic [STEP_BITS-1:0]          step;
    logic signed [WHOLE_BITS-1:0]  whole;
    logic [PART_BITS-1:0]          part;
    logic signed [15:0]            offset_word;
    logic                          pass;
    logic                          valid;
    logic signed [15:0]            window_low;
    logic signed [15:0]            window_high;

    logic signed [WHOLE_BITS-1:0]  whole_share;
    logic [PART_BITS-1:0]          part_share;
    logic [PART_BITS:0]            part_sum;
    logic                          carry;
    logic signed [15:0]            saturated;

    assign whole_share = WHOLE_TABLE[ones*WHOLE_BITS +: WHOLE_BITS];
    assign part_share  = PART_TABLE[ones*PART_BITS +: PART_BITS];
    assign part_sum    = {1'b0, part} + {1'b0, part_share};
    assign carry       = part_sum >= (PART_BITS+1)'(DENOMINATOR);
    assign saturated   = whole > WORD_MAX ? 16'sh7fff
                       : whole < WORD_MIN ? 16'sh8000
                       : whole[15:0];

    // Clock gates
    // The enables are taken from the same conditions as the registers' own
    // updates, so a gated register sees an edge on every clock that could
    // change it and keeps its function cycle for cycle.
    logic test_enable, test_clock;
    logic result_enable, result_clock;

    assign test_enable   = test_start || running;
    assign result_enable = test_start
                        || running && (step == STEP_BITS'(SATURATE) || step == STEP_BITS'(COMPARE));

    rotdsm_clock_gate test_gate (.clk(clk), .enable(test_enable), .gated_clk(test_clock));
    rotdsm_clock_gate result_gate (.clk(clk), .enable(result_enable), .gated_clk(result_clock));

    // Step and sum
    always_ff @(posedge test_clock or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            step    <= '0;
            whole   <= '0;
            part    <= HALF;
        end else if (test_start) begin
            running <= 1'b1;
            step    <= '0;
            whole   <= '0;
            part    <= HALF;
        end else if (running && !test_on) begin
            running <= 1'b0;
        end else if (running) begin
            step <= step + 1'b1;

            if (step >= STEP_BITS'(WAIT_CLOCKS) && step <= STEP_BITS'(LAST_SUM)) begin
                whole <= whole + whole_share + WHOLE_BITS'(carry);
                part  <= carry ? PART_BITS'(part_sum - (PART_BITS+1)'(DENOMINATOR))
                               : PART_BITS'(part_sum);
            end

            if (step == STEP_BITS'(COMPARE))
                running <= 1'b0;
        end

    // Result
    always_ff @(posedge result_clock or negedge reset_n)
        if (!reset_n) begin
            offset_word <= '0;
            pass        <= 1'b0;
            valid       <= 1'b0;
        end else if (test_start) begin
            valid <= 1'b0;
        end else if (running && test_on) begin
            if (step == STEP_BITS'(SATURATE))
                offset_word <= saturated;

            if (step == STEP_BITS'(COMPARE)) begin
                pass  <= offset_word >= window_low && offset_word <= window_high;
                valid <= 1'b1;
            end
        end

    // -------------------------------------------------------------------------
    // Serial port
    // -------------------------------------------------------------------------
    // SDI is sampled on the rising SCLK edge and SDO changes after the falling
    // one. The result is loaded as CS_N falls, and its first bit is on SDO
    // before the first SCLK edge.
    logic [31:0] shift;
    logic [5:0]  bit_count;
    logic        write;
    logic        serial_out;

    logic port_enable, port_clock;
    logic window_enable, window_clock;

    assign port_enable   = frame_start || frame_end || frame_on && (sclk_rise || sclk_fall);
    assign window_enable = frame_end;

    rotdsm_clock_gate port_gate (.clk(clk), .enable(port_enable), .gated_clk(port_clock));
    rotdsm_clock_gate window_gate (.clk(clk), .enable(window_enable), .gated_clk(window_clock));

    // Shift register
    always_ff @(posedge port_clock or negedge reset_n)
        if (!reset_n) begin
            shift      <= '0;
            bit_count  <= '0;
            write      <= 1'b0;
            serial_out <= 1'b0;
        end else if (frame_start) begin
            shift      <= {offset_word, pass, valid, 14'b0};
            bit_count  <= '0;
            write      <= 1'b0;
            serial_out <= offset_word[15];
        end else if (frame_end) begin
            serial_out <= 1'b0;
        end else if (frame_on && sclk_rise) begin
            shift <= {shift[30:0], serial_in};
            if (bit_count == '0)  write     <= serial_in;
            if (bit_count != '1)  bit_count <= bit_count + 6'd1;
        end else if (frame_on && sclk_fall) begin
            serial_out <= shift[31];
        end

    // Window
    always_ff @(posedge window_clock or negedge reset_n)
        if (!reset_n) begin
            window_low  <= RESET_LOW;
            window_high <= RESET_HIGH;
        end else if (frame_end && write && bit_count == 6'(FRAME_BITS)) begin
            window_low  <= shift[31:16];
            window_high <= shift[15:0];
        end

    assign sdo = serial_out;

endmodule


// =============================================================================
// Integrated clock gate
// =============================================================================
// The kit's latch_posedge cell in synthesis, and the same latch and AND in
// simulation: the enable passes while CLK is low and is held while it is high.
module rotdsm_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latch;

    always_latch
        if (!clk) enable_latch = enable;

    assign gated_clk = clk && enable_latch;
`endif

endmodule
