// Trim controller around the behavioural model, one search a case.

module trim_ctrl_testbench;

    // seven codes of three words, and slack for the start synchroniser
    localparam integer LIMIT_PERIODS = 8 * 3 * 256;

    real fs, vref;
    real cs1, cdac1, ci1, ng1, a1, ugf1, slew1, clip1;
    real cs2, cdac2, ci2, ng2, a2, ugf2, slew2, clip2;
    real cmp_offset, cmp_hysteresis;
    real trim_w0, trim_w1, trim_w2, trim_w3, trim_w4;
    real vos1, ktc_sigma, ota_sigma, ota_flicker, flicker_low_hz;
    integer seed;

    real offsets [];
    integer lowest [];
    integer highest [];
    bit fails [];

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    real x = 0.0;
    integer chop = 1;
    logic [4:0] trim;
    logic bs, busy, done, fail;
    real v1, v2;

    modulator dut (.*);

    // model parameters and cases, written by bench/trim_ctrl.py
    `include "trim_setup.svh"

    trim_ctrl controller (
        .clks(clk), .rst_n(rst_n), .start(start), .bs(bs),
        .trim(trim), .busy(busy), .done(done), .fail(fail)
    );

    // one sample period; the chopper toggles every period
    task automatic period;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        #1 chop = -chop;
    endtask

    initial begin : run
        integer index, periods, code, misses;
        bit good;

        configure();
        misses = 0;
        for (index = 0; index < offsets.size(); index++) begin
            x = offsets[index];
            chop = 1;
            rst_n = 1'b0;
            #1 rst_n = 1'b1;
            repeat (4) period();

            start = 1'b1;
            repeat (4) period();
            start = 1'b0;

            periods = 4;
            while (!(done || fail) && periods < LIMIT_PERIODS) begin
                period();
                periods++;
            end

            code = $signed(trim);
            good = (done || fail) && !busy && fail == fails[index]
                && code >= lowest[index] && code <= highest[index];
            if (!good)
                misses++;
            $display("case %0d offset %.4f mV: code %0d %s after %0d periods, word %0d, expected %0d to %0d %s: %s",
                     index, offsets[index] * 1e3, code, done ? "DONE" : fail ? "FAIL" : "none", periods,
                     controller.word, lowest[index], highest[index], fails[index] ? "FAIL" : "DONE",
                     good ? "pass" : "miss");
        end
        $display("cases %0d misses %0d", offsets.size(), misses);
        $finish;
    end

endmodule
