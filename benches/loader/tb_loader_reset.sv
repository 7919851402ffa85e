// =================================================================================================
// tb_loader_reset.sv  unknown outputs of the loader after reset
// =================================================================================================
`timescale 1ns / 1ps

module tb_loader_reset;

    // ---------------------------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------------------------
    localparam realtime PERIOD          = 1000.0;
    localparam int      WATCHDOG_CYCLES = 2000;
    localparam int      PRINTED_FAILS   = 20;

    integer seed = 7;

    // ---------------------------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       sdi   = 1'bx;
    logic       ld    = 1'bx;
    wire  [8:0] w;

    mul_loader dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .w(w));

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------------------------------
    // Samples
    // ---------------------------------------------------------------------------------------------
    // From the first reset on, w is sampled a quarter period after every rising edge and at every
    // change. Each sample adds its X and Z bits to unknown_outputs, and until the first load after
    // a reset w must also read 0.
    int unknown_outputs = 0;
    int checks          = 0;
    int failures        = 0;
    bit armed           = 0;
    bit zero_expected   = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILS)
            $display("FAIL %0t: %s", $realtime, message);
    endtask

    task automatic sample(input string what);
        checks++;
        for (int k = 0; k < 9; k++)
            if (w[k] !== 1'b0 && w[k] !== 1'b1)
                unknown_outputs++;
        if ($isunknown(w))
            fail($sformatf("%s: w = %b", what, w));
        else if (zero_expected && w !== 9'd0)
            fail($sformatf("%s: w = %b after reset, expected 0", what, w));
    endtask

    always @(posedge clk) begin
        if (armed) begin
            #(PERIOD / 4);
            sample("cycle");
        end
    end

    always @(w)
        if (armed)
            sample("change");

    // ---------------------------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------------------------
    // Reset is asserted between edges with sdi and ld unknown, held over three rising edges, and
    // released a quarter period ahead of a rising edge once sdi and ld are known.
    task automatic reset_with_unknown_inputs();
        @(posedge clk);
        #(PERIOD / 3);
        sdi           = 1'bx;
        ld            = 1'bx;
        armed         = 1;
        zero_expected = 1;
        rst_n         = 1'b0;
        #1;
        sample("reset asserted");
        repeat (3) @(posedge clk);
        @(negedge clk);
        sdi = 1'b1;
        ld  = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    task automatic shift_random(input int count);
        repeat (count) begin
            @(negedge clk);
            ld  = 1'b0;
            sdi = $random(seed);
        end
    endtask

    task automatic send(input logic [8:0] word);
        for (int k = 8; k >= 0; k--) begin
            @(negedge clk);
            ld  = 1'b0;
            sdi = word[k];
        end
        @(negedge clk);
        ld            = 1'b1;
        zero_expected = 0;
        @(posedge clk);
        #(PERIOD / 8);
        checks++;
        if (w !== word)
            fail($sformatf("loaded word: w = %b, expected %b", w, word));
    endtask

    // ---------------------------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up with every input unknown
        repeat (3) @(posedge clk);

        // two resets, each followed by shifts with no load and then words
        repeat (2) begin
            reset_with_unknown_inputs();
            shift_random(12);
            repeat (4)
                send($random(seed));
        end

        // a short pulse between two edges while ld is high
        @(posedge clk);
        #(PERIOD / 3);
        zero_expected = 1;
        rst_n         = 1'b0;
        #(PERIOD / 3);
        rst_n = 1'b1;
        shift_random(4);
        send(9'h1ff);

        repeat (3) @(negedge clk);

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
