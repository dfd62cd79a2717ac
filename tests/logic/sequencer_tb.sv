// Self-checking testbench of the sequencer against a cycle model of the conversion sequence.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int WAKE_CYCLES  = 20;
    localparam int RESET_CYCLES = 2;
    localparam int REPORT_LIMIT = 20;  // mismatches printed in full
    localparam int COUNT_TOP    = 4095;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        bs = 1'b0;
    logic [1:0]  len = 2'd0;
    logic        en, run, chop, int_rst, done;
    logic [11:0] result;

    int failures = 0;
    int checks = 0;

    sequencer dut (.*);

    // CLOCK
    // 1 MHz, rising at 500 ns as in the circuit benches
    always #500 clk = ~clk;

    // REFERENCE MODEL
    // The sequence is timed by the rising edges counted since the accepted start request:
    // WAKE for the first 20, RESET for the next 2, then N converting cycles, then DONE until the next
    // accepted request. Ones are counted on falling edges while converting.
    int since_start = -1;  // -1 while idle after reset
    int cycles = 1024;
    int ones = 0;

    function automatic int cycles_of(logic [1:0] code);
        case (code)
            2'd0:    return 128;
            2'd1:    return 256;
            2'd2:    return 1024;
            default: return 4096;
        endcase
    endfunction

    function automatic bit waking();
        return since_start >= 0 && since_start < WAKE_CYCLES;
    endfunction

    function automatic bit resetting();
        return since_start >= WAKE_CYCLES && since_start < WAKE_CYCLES + RESET_CYCLES;
    endfunction

    function automatic bit converting();
        return since_start >= WAKE_CYCLES + RESET_CYCLES
            && since_start < WAKE_CYCLES + RESET_CYCLES + cycles;
    endfunction

    function automatic bit finished();
        return since_start >= WAKE_CYCLES + RESET_CYCLES + cycles;
    endfunction

    function automatic bit second_half();
        return converting() && since_start - (WAKE_CYCLES + RESET_CYCLES) >= cycles / 2;
    endfunction

    function automatic int expected_result();
        if (cycles == 1024 && ones > 1023)
            return 1023;
        return ones;
    endfunction

    always @(negedge rst_n) begin
        since_start = -1;
        ones = 0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if ((since_start < 0 || finished()) && start === 1'b1) begin
                since_start = 0;
                cycles = cycles_of(len);
            end else if (since_start >= 0 && !finished()) begin
                since_start++;
            end
        end
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (resetting())
                ones = 0;
            else if (converting() && bs === 1'b1 && ones < COUNT_TOP)
                ones++;
        end
    end

    // COMPARISON
    task automatic compare(string name, logic [11:0] actual, int expected);
        checks++;
        if (actual !== expected[11:0]) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("%0t: %s is %0d (%b), expected %0d", $time, name, actual, actual,
                         expected);
        end
    endtask

    task automatic compare_all();
        compare("en", en, waking() || resetting() || converting());
        compare("run", run, converting());
        compare("chop", chop, second_half());
        compare("int_rst", int_rst, resetting());
        compare("done", done, finished());
        compare("result", result, expected_result());
    endtask

    // Every output is compared 100 ns before each clock edge, when it has long settled.
    always @(clk) begin
        #400;
        compare_all();
    end

    // SHAPE OF EACH CONVERSION
    // Counted from the outputs alone, apart from the model, and judged when done rises.
    int en_high = 0, reset_high = 0, run_high = 0, chop_high = 0, chop_outside_run = 0;
    int run_before_chop = 0;
    logic done_before = 1'b0;

    always @(posedge clk) begin
        #400;
        if (rst_n !== 1'b1 || !en) begin
            if (done && !done_before && rst_n === 1'b1) begin
                compare("en cycles", en_high, cycles + WAKE_CYCLES + RESET_CYCLES);
                compare("int_rst cycles", reset_high, RESET_CYCLES);
                compare("run cycles", run_high, cycles);
                compare("chop cycles", chop_high, cycles / 2);
                compare("run cycles before chop", run_before_chop, cycles / 2);
                compare("chop outside run", chop_outside_run, 0);
            end
            en_high = 0;
            reset_high = 0;
            run_high = 0;
            chop_high = 0;
            chop_outside_run = 0;
            run_before_chop = 0;
        end else begin
            en_high++;
            reset_high += int_rst;
            run_high += run;
            chop_high += chop;
            chop_outside_run += chop && !run;
            run_before_chop += run && !chop;
        end
        done_before = done;
    end

    // BS SOURCES
    // A first-order modulator at a given ones density gives every pattern that the loop can
    // produce. bs moves 50 ns after the rising edge, as the comparator's latch does.
    typedef enum {LEVEL, MODULATOR, RANDOM} source_t;

    source_t  source = LEVEL;
    real      density = 0.0;
    real      residue = 0.0;
    bit       level = 1'b0;
    int       dither = 0;      // random bits drawn below this threshold are ones
    bit [31:0] random_state = 32'h1234_5678;

    function automatic bit [31:0] xorshift(bit [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    function automatic bit next_bit();
        case (source)
            LEVEL: return level;
            MODULATOR: begin
                residue += density;
                if (residue >= 1.0) begin
                    residue -= 1.0;
                    return 1'b1;
                end
                return 1'b0;
            end
            default: begin
                random_state = xorshift(random_state);
                return random_state[31:16] < dither;
            end
        endcase
    endfunction

    always @(posedge clk) begin
        #50;
        bs = next_bit();
    end

    task automatic use_level(bit value);
        source = LEVEL;
        level = value;
    endtask

    task automatic use_modulator(real ones_density, real start_residue);
        source = MODULATOR;
        density = ones_density;
        residue = start_residue;
    endtask

    task automatic use_random(int threshold, bit [31:0] seed);
        source = RANDOM;
        dither = threshold;
        random_state = seed;
    endtask

    // STIMULUS TASKS
    // Requests and resets move 50 ns after the rising edge, away from both edges.
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #50;
    endtask

    task automatic request(logic [1:0] code);
        len = code;
        start = 1'b1;
        wait_cycles(1);
        start = 1'b0;
    endtask

    function automatic int sequence_cycles(logic [1:0] code);
        return WAKE_CYCLES + RESET_CYCLES + cycles_of(code);
    endfunction

    // One whole conversion, then a few cycles in DONE
    task automatic convert(logic [1:0] code);
        request(code);
        wait_cycles(sequence_cycles(code) + 2);
    endtask

    task automatic convert_known(logic [1:0] code, int expected);
        convert(code);
        compare("result at done", result, expected);
        compare("done", done, 1);
    endtask

    // Within one count of N times the density, whatever the modulator's phase
    task automatic convert_density(logic [1:0] code, real ones_density, real start_residue);
        int ideal;
        use_modulator(ones_density, start_residue);
        convert(code);
        ideal = $rtoi(cycles_of(code) * ones_density + 0.5);
        if (code == 2'd2 && ideal > 1023)
            ideal = 1023;
        checks++;
        if (result > ideal + 1 || result + 1 < ideal) begin
            failures++;
            $display("%0t: result %0d at density %f, expected %0d within 1", $time, result,
                     ones_density, ideal);
        end
    endtask

    // Asynchronous reset at a given delay into a cycle, checked at once
    task automatic reset_at(real delay);
        #(delay);
        rst_n = 1'b0;
        #1;
        compare_all();
        compare("en in reset", en, 0);
        compare("result in reset", result, 0);
        wait_cycles(2);
        #200;
        rst_n = 1'b1;
        wait_cycles(1);
    endtask

    // SEQUENCES
    real densities[10] = '{0.0, 1.0, 0.41, 0.5, 0.59, 1.0 / 3.0, 0.75, 0.02, 0.98, 0.123};

    // Rising edges after an accepted 256-cycle request: WAKE, RESET, the first half, the chop
    // boundary, the second half, the last cycle of CONVERT and DONE
    int ignored_at[10] = '{0, 10, 19, 20, 21, 22, 149, 150, 151, 277};
    int reset_after[11] = '{1, 19, 20, 21, 22, 100, 149, 150, 200, 277, 278};

    initial begin
        int code, point;

        $timeformat(-9, 0, " ns", 0);

        // RESET
        // An edge on rst_n, since the reset test covers a reset held from time zero
        #100;
        rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(5);

        // EVERY LENGTH AT EVERY DENSITY
        for (code = 0; code < 4; code++)
            for (point = 0; point < 10; point++)
                convert_density(code[1:0], densities[point], 0.037 * point);

        // KNOWN ANSWERS
        // The 1024 mode saturates at 1023. The 4096 mode counts to the top of its 12 bits.
        use_level(1'b1);
        convert_known(2'd0, 128);
        convert_known(2'd1, 256);
        convert_known(2'd2, 1023);
        convert_known(2'd3, 4095);
        use_level(1'b0);
        convert_known(2'd2, 0);
        convert_known(2'd3, 0);
        use_modulator(1023.0 / 1024.0, 0.0);
        convert(2'd2);
        use_modulator(1022.5 / 1024.0, 0.5);
        convert(2'd2);

        // BACK TO BACK
        // A new request at the first DONE cycle, and start held high across several conversions,
        // so that a count not cleared at start is seen.
        use_level(1'b1);
        convert(2'd0);
        use_modulator(0.25, 0.0);
        request(2'd0);
        wait_cycles(sequence_cycles(2'd0));
        request(2'd1);
        wait_cycles(sequence_cycles(2'd1));
        len = 2'd0;
        start = 1'b1;
        use_random(32768, 32'hace1_0001);
        wait_cycles(4 * sequence_cycles(2'd0) + 3);
        len = 2'd2;
        wait_cycles(2 * sequence_cycles(2'd2) + 3);
        start = 1'b0;
        wait_cycles(3);

        // STARTS AND LENGTH CHANGES DURING A SEQUENCE
        use_modulator(0.59, 0.2);
        for (point = 0; point < 10; point++) begin
            request(2'd1);
            wait_cycles(ignored_at[point]);
            request(2'(point));
            wait_cycles(sequence_cycles(2'd1) - ignored_at[point] + 2);
        end
        request(2'd2);
        len = 2'd3;
        wait_cycles(sequence_cycles(2'd2) + 2);

        // RESET DURING A SEQUENCE
        // At every phase, with the clock high and with it low
        use_random(40000, 32'h0bad_cafe);
        for (point = 0; point < 11; point++) begin
            request(2'd1);
            wait_cycles(reset_after[point]);
            reset_at(point % 2 ? 700.0 : 250.0);
            compare("idle after reset", en | run | chop | int_rst | done, 0);
        end
        use_level(1'b1);
        convert_known(2'd0, 128);

        // RANDOM PATTERNS
        // Fixed seeds, densities across the whole range
        for (point = 0; point < 12; point++) begin
            use_random(point * 5957 % 65536, 32'h2545_f491 + point);
            convert(2'(point % 4));
        end

        $display("failures = %0d checks = %0d", failures, checks);
        $finish;
    end

endmodule
