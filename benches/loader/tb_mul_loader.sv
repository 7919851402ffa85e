// =================================================================================================
// tb_mul_loader.sv  self-checking testbench of the weight loader
// =================================================================================================
`timescale 1ns / 1ps

module tb_mul_loader;

    // ---------------------------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------------------------
    localparam realtime PERIOD          = 1000.0;
    localparam int      RANDOM_WORDS    = 600;
    localparam int      WATCHDOG_CYCLES = 20000;
    localparam int      PRINTED_FAILS   = 20;

    integer seed = 1;

    // ends of the range and alternating bits, sent in this order, so that three of the loads
    // (000 to 1ff, 100 to 0ff, 155 to 0aa) flip all nine bits of w at once
    logic [8:0] directed [8] = '{9'h000, 9'h1ff, 9'h100, 9'h0ff, 9'h001, 9'h155, 9'h0aa, 9'h1fe};

    // ---------------------------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       sdi   = 1'bx;
    logic       ld    = 1'bx;
    wire  [8:0] w;

    mul_loader dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .w(w));

    // The bench notes the time of each rising edge and ld at it before the edge itself, so a
    // change of w at that edge always finds them, whatever the order of events in a gate netlist.
    realtime last_rise  = -1.0;
    realtime last_reset = -1.0;
    logic    ld_at_rise;

    initial forever begin
        #(PERIOD / 2);
        last_rise  = $realtime;
        ld_at_rise = ld;
        clk        = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
    end

    // ---------------------------------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------------------------------
    // The queue holds the bits taken since the last reset, oldest first, and at most nine of
    // them. A load copies them with the oldest as s (w[8]), and an empty place reads as zero.
    logic       history[$];
    logic [8:0] expected = 'x;
    bit         armed    = 0;

    function automatic logic [8:0] last_nine();
        logic [8:0] word = '0;
        int         size = history.size();
        for (int k = 0; k < 9; k++)
            if (size - 9 + k >= 0)
                word[8 - k] = history[size - 9 + k];
        return word;
    endfunction

    always @(negedge rst_n) begin
        history.delete();
        expected = '0;
        armed    = 1;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (ld === 1'b0) begin
                history.push_back(sdi);
                if (history.size() > 9)
                    void'(history.pop_front());
            end else if (ld === 1'b1) begin
                expected = last_nine();
            end else begin
                expected = 'x;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------------------------
    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;
    int cycles          = 0;
    int cycle_checks    = 0;
    int words_sent      = 0;
    int word_checks     = 0;
    int resets          = 0;
    int moves           = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILS)
            $display("FAIL %0t: %s", $realtime, message);
    endtask

    task automatic check(input logic [8:0] want, input string what);
        checks++;
        if (w !== want)
            fail($sformatf("%s: w = %b, expected %b", what, w, want));
    endtask

    // every cycle, a quarter period after the rising edge
    always @(posedge clk) begin
        if (armed) begin
            cycles++;
            #(PERIOD / 4);
            for (int k = 0; k < 9; k++)
                if (w[k] !== 1'b0 && w[k] !== 1'b1)
                    unknown_outputs++;
            check(expected, "cycle");
            cycle_checks++;
        end
    end

    // All nine bits move together: every change of w falls on the time of a rising edge at which
    // ld was high, or on the time at which reset was asserted.
    always @(w) begin
        if (armed) begin
            moves++;
            checks++;
            if ($isunknown(w))
                fail($sformatf("w = %b is unknown", w));
            else if ($realtime == last_reset)
                ;
            else if ($realtime != last_rise)
                fail($sformatf("w moved to %b away from a rising edge", w));
            else if (ld_at_rise !== 1'b1)
                fail($sformatf("w moved to %b at an edge with ld low", w));
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------------------------
    // Inputs change at the falling edge, half a period clear of the edge that takes them.
    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic shift_bit(input logic value);
        @(negedge clk);
        ld  = 1'b0;
        sdi = value;
    endtask

    task automatic shift_random(input int count);
        repeat (count)
            shift_bit($random(seed));
    endtask

    // ld high for hold edges while sdi toggles, with w checked after the first of them
    task automatic load(input logic [8:0] want, input bit known, input int hold);
        @(negedge clk);
        ld  = 1'b1;
        sdi = $random(seed);
        @(posedge clk);
        #(PERIOD / 8);
        if (known) begin
            check(want, "loaded word");
            word_checks++;
        end
        repeat (hold - 1) begin
            @(negedge clk);
            sdi = $random(seed);
        end
    endtask

    // s first, then m7 down to m0
    task automatic send(input logic [8:0] word, input int hold);
        for (int k = 8; k >= 0; k--)
            shift_bit(word[k]);
        words_sent++;
        load(word, 1, hold);
    endtask

    task automatic assert_reset();
        last_reset = $realtime;
        rst_n      = 1'b0;
        resets++;
    endtask

    // Reset is asserted between edges after some bits of a word, held over edges with random
    // ld and sdi, and released a quarter period ahead of a rising edge. The first edge after it
    // sees ld high and loads the emptied shift register.
    task automatic reset_mid_word(input logic [8:0] word, input int bits, input int edges);
        for (int k = 8; k > 8 - bits; k--)
            shift_bit(word[k]);
        @(posedge clk);
        #(pick(300, 450));
        assert_reset();
        #1;
        check(9'd0, "reset asserted");
        repeat (edges) begin
            @(negedge clk);
            ld  = $random(seed);
            sdi = $random(seed);
        end
        @(negedge clk);
        ld  = 1'b1;
        sdi = $random(seed);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    // after a reset, fewer than nine bits land in the low end of w
    task automatic send_partial(input int bits);
        logic [8:0] word = '0;
        logic       value;
        for (int k = 0; k < bits; k++) begin
            value = $random(seed);
            word  = {word[7:0], value};
            shift_bit(value);
        end
        load(word, 1, 1);
    endtask

    // ---------------------------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------------------------
    initial begin
        logic [8:0] word;

        void'($value$plusargs("seed=%d", seed));
        $timeformat(-9, 3, " ns", 0);

        // power-up with every input unknown, then reset with the inputs still unknown
        #(2.3 * PERIOD);
        assert_reset();
        #1;
        check(9'd0, "first reset");
        repeat (2) @(posedge clk);
        @(negedge clk);
        ld  = 1'b1;
        sdi = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;

        // loads before any shift, and a word right after reset
        load(9'd0, 1, 2);
        send_partial(5);

        // directed words, then each bit alone
        foreach (directed[i])
            send(directed[i], 1);
        for (int k = 0; k < 9; k++)
            send(9'd1 << k, 1);

        // random words, back to back or after idle shifts, held, partial or cut by reset
        for (int i = 0; i < RANDOM_WORDS; i++) begin
            word = $random(seed);
            case (pick(0, 9))
                0: begin
                    shift_random(pick(1, 12));
                    send(word, 1);
                end
                1:
                    send(word, pick(3, 7));
                2: begin
                    shift_random(pick(1, 8));
                    load('x, 0, pick(1, 3));
                end
                3: begin
                    reset_mid_word(word, pick(1, 8), pick(0, 3));
                    if (pick(0, 1))
                        send_partial(pick(1, 8));
                end
                default:
                    send(word, 1);
            endcase
        end

        // last word on the outputs for a few cycles
        repeat (3) @(negedge clk);

        // every armed cycle was checked, every sent word was checked
        if (cycle_checks != cycles)
            fail($sformatf("%0d of %0d cycles checked", cycle_checks, cycles));
        if (word_checks < words_sent)
            fail($sformatf("%0d of %0d words checked", word_checks, words_sent));

        $display("cycles = %0d", cycles);
        $display("words = %0d", words_sent);
        $display("resets = %0d", resets);
        $display("moves = %0d", moves);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("watchdog: the bench did not end within %0d cycles", WATCHDOG_CYCLES);
        $finish;
    end

endmodule
