// Latched comparator on the second integrator's output, with offset and hysteresis.

module comparator (
    input  logic strobe,
    input  logic rst_n,
    input  real  v,
    input  real  offset,
    input  real  hysteresis,
    output logic bs
);

    // Inside the hysteresis band the latch keeps its last decision.
    always @(posedge strobe or negedge rst_n)
        if (!rst_n)
            bs <= 1'b0;
        else if (v > offset + hysteresis / 2.0)
            bs <= 1'b1;
        else if (v < offset - hysteresis / 2.0)
            bs <= 1'b0;

endmodule
