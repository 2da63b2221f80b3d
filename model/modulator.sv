// Second-order single-bit modulator: two delaying integrators, the second scaled by k = 1/3 as
// drawn, and a comparator that strobes once both have moved. The first integrator is chopped and
// takes the trim charge of the code on TRIM.

module modulator (
    input  logic       clk,
    input  logic       rst_n,
    input  real        fs,
    input  real        vref,
    input  real        cs1,
    input  real        cdac1,
    input  real        ci1,
    input  real        ng1,
    input  real        a1,
    input  real        ugf1,
    input  real        slew1,
    input  real        clip1,
    input  real        cs2,
    input  real        cdac2,
    input  real        ci2,
    input  real        ng2,
    input  real        a2,
    input  real        ugf2,
    input  real        slew2,
    input  real        clip2,
    input  real        cmp_offset,
    input  real        cmp_hysteresis,
    input  logic [4:0] trim,
    input  real        trim_w0,
    input  real        trim_w1,
    input  real        trim_w2,
    input  real        trim_w3,
    input  real        trim_w4,
    input  real        vos1,
    input  real        ktc_sigma,
    input  real        ota_sigma,
    input  real        ota_flicker,
    input  real        flicker_low_hz,
    input  integer     seed,
    input  real        x,
    input  integer     chop,
    output logic       bs,
    output real        v1,
    output real        v2
);

    // trim shift, input-referred
    real q_trim;
    assign q_trim = (trim[0] ? trim_w0 : 0.0) + (trim[1] ? trim_w1 : 0.0) + (trim[2] ? trim_w2 : 0.0)
                  + (trim[3] ? trim_w3 : 0.0) + (trim[4] ? trim_w4 : 0.0);

    integrator first (
        .clk(clk), .rst_n(rst_n), .fs(fs), .vref(vref),
        .cs(cs1), .cdac(cdac1), .ci(ci1), .noise_gain(ng1),
        .dc_gain(a1), .ugf(ugf1), .slew(slew1), .clip(clip1),
        .ktc_sigma(ktc_sigma), .ota_sigma(ota_sigma), .ota_flicker(ota_flicker),
        .flicker_low_hz(flicker_low_hz), .seed(seed),
        .vos(vos1), .shift(q_trim), .x(x), .chop(chop), .bs(bs), .v(v1)
    );

    integrator second (
        .clk(clk), .rst_n(rst_n), .fs(fs), .vref(vref),
        .cs(cs2), .cdac(cdac2), .ci(ci2), .noise_gain(ng2),
        .dc_gain(a2), .ugf(ugf2), .slew(slew2), .clip(clip2),
        .ktc_sigma(0.0), .ota_sigma(0.0), .ota_flicker(0.0),
        .flicker_low_hz(1.0), .seed(seed),
        .vos(0.0), .shift(0.0), .x(v1), .chop(1), .bs(bs), .v(v2)
    );

    // The comparator strobes on the falling clk, after both integrators have taken their new values.
    comparator decision (
        .strobe(!clk), .rst_n(rst_n), .v(v2),
        .offset(cmp_offset), .hysteresis(cmp_hysteresis), .bs(bs)
    );

endmodule
