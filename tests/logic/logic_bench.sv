// =============================================================================
// logic_bench.sv        Self-checking testbench of rotdsm_logic around the model
// =============================================================================
`timescale 1ns / 1ps

module logic_bench #(parameter string PARAMETERS = "model.params");

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam real    CLOCK_NS              = 15.625;
    localparam real    SCLK_HALF_NS          = 62.5;
    localparam real    Q_DELAY_NS            = 0.2;
    localparam real    PATTERN_NS            = 2.7;
    localparam int     FULL_SCALE_UV         = 500000;
    localparam int     TEST_GAIN_NUMERATOR   = 3;
    localparam int     TEST_GAIN_DENOMINATOR = 2;
    localparam longint SCALE                 = 7 * 4096 * 10 * TEST_GAIN_NUMERATOR;
    localparam int     TOLERANCE_UV          = 1000;

    // Rising edges counted from the first one that samples TEST high; the
    // code summed at an edge is the one registered on the falling edge before.
    localparam int FIRST_CODE = 68;
    localparam int LAST_CODE  = 4163;
    localparam int DONE_EDGE  = 4165;

    localparam int WORD_MAX = 32767;
    localparam int WORD_MIN = -32768;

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
    logic [6:0]        q_pattern = 7'b0001111;
    logic [6:0]        q_logic;
    logic              use_pattern = 1'b0;
    logic              sdo;
    logic              rst;
    logic signed [3:0] code;

    always #(CLOCK_NS / 2) clk = ~clk;

    rotdsm_model #(.PARAMETERS(PARAMETERS)) model (
        .clk(clk), .test(test), .rst(rst), .vin(vin), .q(q_model));

    always @(q_model) q_delayed <= #(Q_DELAY_NS) q_model;

    assign q_logic = use_pattern ? q_pattern : q_delayed;

    rotdsm_logic #(
        .FULL_SCALE_UV(FULL_SCALE_UV),
        .TEST_GAIN_NUMERATOR(TEST_GAIN_NUMERATOR),
        .TEST_GAIN_DENOMINATOR(TEST_GAIN_DENOMINATOR)) dut (
        .clk(clk), .rst_n(rst_n), .q(q_logic), .test(test), .sclk(sclk),
        .cs_n(cs_n), .sdi(sdi), .sdo(sdo), .code(code), .rst(rst));

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    int    failures  = 0;
    string case_name = "start";

    function automatic void fail(input string what);
        failures++;
        $display("FAIL %s: %s", case_name, what);
    endfunction

    // -------------------------------------------------------------------------
    // Reference of the reset gates and of the code register
    // -------------------------------------------------------------------------
    // A transcription of the XSPICE gates that the transistor benches carry:
    // eight-stage shift registers of q6 and of q0 inverted, then two flags.
    logic [8:1]        gate_high;
    logic [8:1]        gate_low;
    logic              gate_first;
    logic              gate_second;
    logic              gate_rst;
    logic [6:0]        q_sampled;
    int                released = 0;
    logic signed [3:0] code_expected;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            gate_high   <= '0;
            gate_low    <= '0;
            gate_first  <= 1'b0;
            gate_second <= 1'b0;
        end else begin
            gate_high   <= {gate_high[7:1], q_logic[6]};
            gate_low    <= {gate_low[7:1], ~q_logic[0]};
            gate_first  <= &gate_high || &gate_low;
            gate_second <= gate_first;
        end

    assign gate_rst = gate_first || gate_second || !rst_n;

    function automatic logic signed [3:0] thermometer_code(input logic [6:0] bits);
        int ones = 0;
        for (int k = 0; k < 7; k++) ones += int'(bits[k]);
        return 4'(2 * ones - 7);
    endfunction

    function automatic logic [6:0] thermometer(input int value);
        logic [6:0] bits = '0;
        for (int k = 0; k < 7; k++) bits[k] = (2 * k - 6) < value;
        return bits;
    endfunction

    // The code register leaves reset two falling edges after RST_N rises.
    always @(negedge clk) begin
        q_sampled = q_logic;
        if (!rst_n) released = 0;
        else        released++;
        code_expected = (!rst_n || released <= 2) ? 4'sd1 : thermometer_code(q_sampled);
    end

    int   rst_misses  = 0;
    int   code_misses = 0;
    int   rst_rises   = 0;
    logic rst_before  = 1'b0;
    logic checking    = 1'b0;

    // Outputs are judged from the first RST_N on.
    always @(posedge clk) if (checking) begin
        if (rst && !rst_before && rst_n) rst_rises++;
        rst_before = rst;
        if (rst !== gate_rst) begin
            rst_misses++;
            if (rst_misses <= 5)
                fail($sformatf("rst %b against the reset gates' %b at %0t", rst, gate_rst, $time));
        end
        if (code !== code_expected) begin
            code_misses++;
            if (code_misses <= 5)
                fail($sformatf("code %0d against %0d at %0t", code, code_expected, $time));
        end
    end

    // -------------------------------------------------------------------------
    // Patterns into Q
    // -------------------------------------------------------------------------
    typedef enum {CONSTANT, PERIODIC, SCRAMBLED, RUNS} pattern_kind_t;

    pattern_kind_t pattern_kind  = CONSTANT;
    int            pattern_value = 1;
    int            pattern_index = 0;
    logic [15:0]   lfsr          = 16'hace1;

    // Full-scale runs of 7, 8 and 9 codes of each sign, runs that a bubble
    // breaks or carries (q6 high with q0 low counts toward both), and a long run.
    localparam int RUN_COUNT = 16;
    localparam logic [6:0] RUN_BITS [RUN_COUNT] = '{
        7'b1111111, 7'b0001111, 7'b1111111, 7'b0000111, 7'b1111111, 7'b0011111,
        7'b0000000, 7'b0001111, 7'b0000000, 7'b0000111, 7'b0000000, 7'b1000000,
        7'b1111111, 7'b0111111, 7'b0000000, 7'b0001111};
    localparam int RUN_LENGTH [RUN_COUNT] = '{
        7, 3, 8, 2, 9, 4, 7, 3, 8, 2, 5, 3, 4, 2, 20, 6};

    function automatic logic [6:0] run_bits(input int index);
        int period = 0;
        int place;
        for (int k = 0; k < RUN_COUNT; k++) period += RUN_LENGTH[k];
        place = index % period;
        for (int k = 0; k < RUN_COUNT; k++) begin
            if (place < RUN_LENGTH[k]) return RUN_BITS[k];
            place -= RUN_LENGTH[k];
        end
        return 7'b0001111;
    endfunction

    always @(posedge clk) begin
        #(PATTERN_NS);
        pattern_index++;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        case (pattern_kind)
            CONSTANT:  q_pattern = thermometer(pattern_value);
            PERIODIC:  q_pattern = thermometer(pattern_index % 128 < pattern_value ? 1 : -1);
            SCRAMBLED: q_pattern = thermometer(2 * int'(lfsr[2:0]) - 7);
            RUNS:      q_pattern = run_bits(pattern_index);
        endcase
    end

    // -------------------------------------------------------------------------
    // Serial master
    // -------------------------------------------------------------------------
    // Mode 0 at 8 MHz: SDI changes after the falling SCLK edge and both sides
    // sample on the rising one. Each frame starts at a new phase against CLK.
    int frame_index = 0;

    task automatic frame(input int bits, input logic [63:0] sent, output logic [63:0] received);
        received = '0;
        #(CLOCK_NS * ((frame_index * 7) % 16) / 16.0 + 1.0);
        frame_index++;
        cs_n = 1'b0;
        for (int k = 0; k < bits; k++) begin
            sdi = sent[bits - 1 - k];
            #(SCLK_HALF_NS);
            sclk     = 1'b1;
            received = {received[62:0], sdo};
            #(SCLK_HALF_NS);
            sclk = 1'b0;
        end
        #(SCLK_HALF_NS);
        cs_n = 1'b1;
        sdi  = 1'b0;
        #(2 * SCLK_HALF_NS);
    endtask

    // A write is 33 bits; bits = 32 or 34 sends a short or a long one.
    task automatic write_window(input int low, input int high, input int bits = 33);
        logic [63:0] sent;
        logic [63:0] received;
        sent = {31'b0, 1'b1, 16'(low), 16'(high)};
        if (bits < 33) sent = sent >> (33 - bits);
        if (bits > 33) sent = sent << (bits - 33);
        frame(bits, sent, received);
    endtask

    task automatic read_result(output int word, output logic pass, output logic valid,
                               input int bits = 18);
        logic [63:0] received;
        frame(bits, 64'b0, received);
        received = received >> (bits - 18);
        word  = int'($signed(received[17:2]));
        pass  = received[1];
        valid = received[0];
    endtask

    // -------------------------------------------------------------------------
    // Offset test and its reference
    // -------------------------------------------------------------------------
    // The word is the sum in volts divided by the test mode's gain of 3/2.
    function automatic int expected_word(input longint sum);
        longint numerator   = 2 * sum * FULL_SCALE_UV * TEST_GAIN_DENOMINATOR + SCALE;
        longint denominator = 2 * SCALE;
        longint word        = numerator / denominator;
        if (numerator % denominator != 0 && numerator < 0) word--;
        if (word > longint'(WORD_MAX)) word = longint'(WORD_MAX);
        if (word < longint'(WORD_MIN)) word = longint'(WORD_MIN);
        return int'(word);
    endfunction

    // Runs one test with the window given, checks the timing, the word
    // against the codes that were summed and the pass bit, then reads the
    // result back through the port. TEST is left high.
    task automatic run_test(input int low, input int high, output int word);
        longint     sum = 0;
        int         read_word;
        logic       read_pass;
        logic       read_valid;
        logic       pass_expected;

        write_window(low, high);
        @(posedge clk);
        #1.0;
        test = 1'b1;
        for (int edge_count = 1; edge_count <= DONE_EDGE; edge_count++) begin
            @(posedge clk);
            #1.0;
            if (edge_count >= FIRST_CODE && edge_count <= LAST_CODE) sum += longint'(code);
            if (edge_count == 3 && dut.valid !== 1'b0)
                fail("valid did not clear as the test started");
            if (edge_count == DONE_EDGE - 1 && dut.valid !== 1'b0)
                fail("valid set one clock early");
        end
        if (dut.valid !== 1'b1) fail("valid not set at the end of the test");

        word          = expected_word(sum);
        pass_expected = word >= low && word <= high;
        if (int'(dut.offset_word) != word)
            fail($sformatf("offset word %0d against %0d from a sum of %0d",
                           dut.offset_word, word, sum));
        if (dut.pass !== pass_expected)
            fail($sformatf("pass %b for word %0d in [%0d, %0d]", dut.pass, word, low, high));

        read_result(read_word, read_pass, read_valid);
        if (read_word != int'(dut.offset_word) || read_pass !== dut.pass || read_valid !== 1'b1)
            fail($sformatf("read %0d %b %b against %0d %b 1", read_word, read_pass,
                           read_valid, dut.offset_word, dut.pass));
    endtask

    task automatic end_test();
        test = 1'b0;
        repeat (16) @(posedge clk);
    endtask

    task automatic reset_logic();
        #2.0;
        rst_n    = 1'b0;
        checking = 1'b1;
        repeat (8) @(posedge clk);
        #2.0;
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Offset cases
    // -------------------------------------------------------------------------
    // A first run of the bench records the four words with a window of the
    // whole range. A second run places each window's edge on the word that
    // the first run recorded, which holds because the window's bits never
    // reach the model. Windows: low edge on the word, just above it, high
    // edge on the word, just below it.
    task automatic offset_cases(input int offset_uv, input string record, input string words);
        int recorded [4];
        int word;
        int low;
        int high;
        int file;
        int count;

        if (words != "") begin
            file = $fopen(words, "r");
            if (file == 0) begin
                fail($sformatf("no words in %s", words));
                return;
            end
            for (int k = 0; k < 4; k++) begin
                count = $fscanf(file, "%d\n", recorded[k]);
                if (count != 1) fail($sformatf("word %0d missing in %s", k, words));
            end
            $fclose(file);
        end

        for (int k = 0; k < 4; k++) begin
            case_name = $sformatf("offset %0d uV, window %0d", offset_uv, k);
            if (words == "") case_name = {case_name, ", first run"};
            if (words == "") begin
                low  = WORD_MIN;
                high = WORD_MAX;
            end else begin
                case (k)
                    0: begin low = recorded[k];     high = recorded[k] + 50; end
                    1: begin low = recorded[k] + 1; high = recorded[k] + 50; end
                    2: begin low = recorded[k] - 50; high = recorded[k];     end
                    default: begin low = recorded[k] - 50; high = recorded[k] - 1; end
                endcase
            end
            run_test(low, high, word);
            if (words != "" && word != recorded[k])
                fail($sformatf("word %0d differs from the first run's %0d", word, recorded[k]));
            if (words != "" && dut.pass !== (k % 2 == 0))
                fail($sformatf("pass %b with the window [%0d, %0d] on word %0d",
                               dut.pass, low, high, word));
            if (word * 10 - offset_uv > TOLERANCE_UV || offset_uv - word * 10 > TOLERANCE_UV)
                fail($sformatf("word %0d is %0d uV against the model's %0d uV",
                               word, word * 10, offset_uv));
            recorded[k] = word;
            end_test();
        end

        if (record != "") begin
            file = $fopen(record, "w");
            for (int k = 0; k < 4; k++) $fdisplay(file, "%0d", recorded[k]);
            $fclose(file);
        end
    endtask

    // -------------------------------------------------------------------------
    // Frame cases
    // -------------------------------------------------------------------------
    task automatic frame_cases();
        int   rises;
        int   word;
        int   read_word;
        logic read_pass;
        logic read_valid;

        case_name = "reset window and port";
        if (dut.window_low !== -16'sd800 || dut.window_high !== 16'sd800)
            fail($sformatf("window [%0d, %0d] after reset", dut.window_low, dut.window_high));
        if (sdo !== 1'b0) fail("SDO not low after reset");
        read_result(read_word, read_pass, read_valid);
        if (read_word != 0 || read_pass !== 1'b0 || read_valid !== 1'b0)
            fail($sformatf("read %0d %b %b after reset", read_word, read_pass, read_valid));

        case_name = "window write";
        write_window(-123, 456);
        if (dut.window_low !== -16'sd123 || dut.window_high !== 16'sd456)
            fail($sformatf("window [%0d, %0d] after writing [-123, 456]",
                           dut.window_low, dut.window_high));
        write_window(-32768, 32767);
        if (dut.window_low !== -16'sd32768 || dut.window_high !== 16'sd32767)
            fail($sformatf("window [%0d, %0d] after writing the whole range",
                           dut.window_low, dut.window_high));

        case_name = "short and long writes";
        write_window(-123, 456);
        write_window(1000, 2000, 32);
        write_window(3000, 4000, 34);
        write_window(5000, 6000, 1);
        if (dut.window_low !== -16'sd123 || dut.window_high !== 16'sd456)
            fail($sformatf("window [%0d, %0d] after short and long writes",
                           dut.window_low, dut.window_high));

        case_name = "read of write length";
        read_result(read_word, read_pass, read_valid, 33);
        if (dut.window_low !== -16'sd123 || dut.window_high !== 16'sd456)
            fail("a 33-bit read changed the window");

        use_pattern = 1'b1;

        case_name = "word 0 inside the window";
        pattern_kind  = PERIODIC;
        pattern_value = 64;
        run_test(-123, 456, word);
        if (word != 0 || dut.pass !== 1'b1) fail($sformatf("word %0d, pass %b", word, dut.pass));
        end_test();

        // S = +-1344 puts the word exactly halfway, at +-1562.5
        case_name = "positive half rounds up";
        pattern_value = 85;
        run_test(1563, 1563, word);
        if (word != 1563 || dut.pass !== 1'b1) fail($sformatf("word %0d, pass %b", word, dut.pass));
        end_test();

        case_name = "negative half rounds up";
        pattern_value = 43;
        run_test(-1563, -1563, word);
        if (word != -1562 || dut.pass !== 1'b0) fail($sformatf("word %0d, pass %b", word, dut.pass));
        end_test();

        case_name = "scrambled codes";
        pattern_kind = SCRAMBLED;
        run_test(-200, 200, word);
        end_test();

        case_name = "positive saturation";
        pattern_kind  = CONSTANT;
        pattern_value = 7;
        run_test(32767, 32767, word);
        if (word != 32767 || dut.pass !== 1'b1) fail($sformatf("word %0d, pass %b", word, dut.pass));
        end_test();

        case_name = "negative saturation";
        pattern_value = -7;
        run_test(-32768, -32767, word);
        if (word != -32768 || dut.pass !== 1'b1) fail($sformatf("word %0d, pass %b", word, dut.pass));
        end_test();

        case_name = "read during a test";
        pattern_value = 3;
        @(posedge clk);
        #1.0;
        test = 1'b1;
        repeat (1000) @(posedge clk);
        read_result(read_word, read_pass, read_valid);
        if (read_valid !== 1'b0 || read_word != -32768 || read_pass !== 1'b1)
            fail($sformatf("read %0d %b %b during a test after word -32768 and a pass",
                           read_word, read_pass, read_valid));
        repeat (3200) @(posedge clk);
        if (dut.valid !== 1'b1 || dut.offset_word !== 16'sd14286)
            fail($sformatf("word %0d, valid %b after the test", dut.offset_word, dut.valid));
        end_test();

        case_name = "test cut short";
        @(posedge clk);
        #1.0;
        test = 1'b1;
        repeat (2000) @(posedge clk);
        test = 1'b0;
        repeat (3000) @(posedge clk);
        read_result(read_word, read_pass, read_valid);
        if (dut.valid !== 1'b0 || read_valid !== 1'b0)
            fail($sformatf("valid %b, read %b after TEST fell during the sum", dut.valid, read_valid));

        case_name = "full-scale runs";
        pattern_kind = RUNS;
        rises        = rst_rises;
        repeat (600) @(posedge clk);
        if (rst_rises == rises) fail("no overload reset");

        case_name = "reset during a test";
        pattern_kind  = CONSTANT;
        pattern_value = 1;
        @(posedge clk);
        #1.0;
        test = 1'b1;
        repeat (500) @(posedge clk);
        reset_logic();
        if (dut.valid !== 1'b0 || dut.window_low !== -16'sd800 || sdo !== 1'b0)
            fail("valid, window or SDO not reset by RST_N");
        repeat (4200) @(posedge clk);
        if (dut.valid !== 1'b1 || dut.offset_word !== 16'sd4762)
            fail($sformatf("TEST held high through RST_N gave word %0d, valid %b",
                           dut.offset_word, dut.valid));
        end_test();

        use_pattern = 1'b0;

        case_name = "model overload";
        rises = rst_rises;
        vin   = 0.6;
        repeat (48) @(posedge clk);
        vin = 0.0;
        repeat (200) @(posedge clk);
        vin = -0.6;
        repeat (48) @(posedge clk);
        vin = 0.0;
        repeat (200) @(posedge clk);
        if (rst_rises == rises) fail("no overload reset");
    endtask

    // -------------------------------------------------------------------------
    // Main sequence
    // -------------------------------------------------------------------------
    int    offset_uv;
    string record;
    string words;
    string sequence_name;

    initial begin
        if (!$value$plusargs("case=%s", sequence_name)) sequence_name = "frames";
        if (!$value$plusargs("offset_uv=%d", offset_uv)) offset_uv = 0;
        if (!$value$plusargs("record=%s", record)) record = "";
        if (!$value$plusargs("words=%s", words)) words = "";

        repeat (4) @(posedge clk);
        reset_logic();
        repeat (200) @(posedge clk);

        if (sequence_name == "offset")      offset_cases(offset_uv, record, words);
        else if (sequence_name == "frames") frame_cases();
        else                                fail($sformatf("unknown case %s", sequence_name));

        case_name = "end";
        $display("rst_rises = %0d", rst_rises);
        $display("rst_misses = %0d", rst_misses);
        $display("code_misses = %0d", code_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
