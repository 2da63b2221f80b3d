// Reset test of the trim controller: every output must be known from reset on.

`timescale 1us / 1ns

module trim_reset_testbench;

    localparam integer LIMIT_PERIODS = 8 * 3 * 256;

    logic clks = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic bs = 1'bx;
    logic [4:0] trim;
    logic busy, done, fail;

    integer seed = 7;
    integer checks = 0;
    integer unknown = 0;
    bit armed = 1'b0;

    trim_ctrl controller (.*);

    always #5 clks = ~clks;

    // One check a clock edge, after the outputs have moved. Icarus 13 takes a concatenation in
    // $isunknown as unknown, so the reduction XOR is used.
    always @(clks) if (armed) begin
        #1 checks++;
        if (^{trim, busy, done, fail} === 1'bx) begin
            unknown++;
            if (unknown <= 5)
                $display("unknown output at %0t us, trim %b busy %b done %b fail %b", $time, trim, busy, done, fail);
        end
    end

    task automatic search(input integer periods);
        integer count;
        start = 1'b1;
        repeat (4) @(negedge clks) bs = $random(seed) & 1;
        start = 1'b0;
        count = 4;
        while (!(done || fail) && count < periods) begin
            @(negedge clks) bs = $random(seed) & 1;
            count++;
        end
    endtask

    initial begin : run
        string outcome;

        // inputs unknown before reset
        repeat (5) @(negedge clks);

        // reset with the inputs still unknown
        #2 rst_n = 1'b0;
        #1 armed = 1'b1;
        repeat (4) @(negedge clks);

        // a whole search
        start = 1'b0;
        bs = 1'b0;
        @(negedge clks) rst_n = 1'b1;
        repeat (8) @(negedge clks) bs = $random(seed) & 1;
        search(LIMIT_PERIODS);
        outcome = done ? "DONE" : fail ? "FAIL" : "none";
        repeat (8) @(negedge clks);

        // reset in the middle of a search, with the bitstream unknown again
        search(1000);
        #3 rst_n = 1'b0;
        bs = 1'bx;
        start = 1'bx;
        repeat (4) @(negedge clks);
        start = 1'b0;
        bs = 1'b1;
        @(negedge clks) rst_n = 1'b1;
        repeat (16) @(negedge clks);

        $display("reset checks %0d unknown %0d, first search %s", checks, unknown, outcome);
        $finish;
    end

endmodule
