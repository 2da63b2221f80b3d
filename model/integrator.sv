// Delaying switched-capacitor integrator with a finite-gain OTA. At each rising clk (the end of
// phase 2) the output takes the period's charge over Ci, reduced by the charge that the OTA's
// finite gain leaves on the summing node, and settles for half a period with a slew limit before
// it clips. The first integrator also carries kT/C noise at its input and the chopped OTA offset
// and noise at its summing node; the second ties those inputs to zero.

module integrator (
    input  logic   clk,
    input  logic   rst_n,
    input  real    fs,
    input  real    vref,
    input  real    cs,
    input  real    cdac,
    input  real    ci,
    input  real    noise_gain,
    input  real    dc_gain,
    input  real    ugf,
    input  real    slew,
    input  real    clip,
    input  real    ktc_sigma,
    input  real    ota_sigma,
    input  real    ota_flicker,
    input  real    flicker_low_hz,
    input  integer seed,
    input  real    vos,
    input  real    shift,
    input  real    x,
    input  integer chop,
    input  logic   bs,
    output real    v
);

    localparam real PI = 3.14159265358979323846;
    localparam integer MAX_SECTIONS = 40;

    // two 1/f sections a decade
    localparam real CORNER_RATIO = 3.16227766016837933;

    real corner_pole [0:MAX_SECTIONS-1];
    real corner_drive [0:MAX_SECTIONS-1];
    real flicker_state [0:MAX_SECTIONS-1];
    integer sections;
    integer seed_ktc, seed_white, seed_flicker;

    function automatic real settle(input real change, input real tau, input real rate, input real span);
        real size, linear, slewing;
        size = change < 0.0 ? -change : change;
        linear = rate * tau;
        if (size <= linear)
            return change * (1.0 - $exp(-span / tau));
        slewing = (size - linear) / rate;
        if (slewing < span)
            size = size - linear * $exp(-(span - slewing) / tau);
        else
            size = rate * span;
        return change < 0.0 ? -size : size;
    endfunction

    // noise sources start from their stationary state
    always @(posedge rst_n) begin : start
        real corner, sigma;

        // The offsets only keep the three draw sequences apart.
        seed_ktc = seed;
        seed_white = seed + 1013904223;
        seed_flicker = seed + 1664525;

        sections = 0;
        if (ota_flicker > 0.0) begin
            sigma = $sqrt(ota_flicker * $ln(CORNER_RATIO));
            for (corner = flicker_low_hz; corner <= fs / 2.0; corner = corner * CORNER_RATIO) begin
                if (sections == MAX_SECTIONS)
                    $fatal(1, "integrator: flicker_low_hz %g Hz needs more than %0d sections", flicker_low_hz, MAX_SECTIONS);
                corner_pole[sections] = $exp(-2.0 * PI * corner / fs);
                corner_drive[sections] = sigma * $sqrt(1.0 - corner_pole[sections] ** 2);
                flicker_state[sections] = sigma * 1.0e-6 * $dist_normal(seed_flicker, 0, 1000000);
                sections = sections + 1;
            end
        end
    end

    always @(posedge clk or negedge rst_n) begin : update
        integer k;
        real y, e_ktc, e_white, e_flicker, charge, summing, g, p, target, next;

        if (!rst_n) begin
            v <= 0.0;
        end else begin
            y = bs ? 1.0 : -1.0;

            // noise draws
            e_ktc = 0.0;
            if (ktc_sigma > 0.0)
                e_ktc = ktc_sigma * 1.0e-6 * $dist_normal(seed_ktc, 0, 1000000);
            e_white = 0.0;
            if (ota_sigma > 0.0)
                e_white = ota_sigma * 1.0e-6 * $dist_normal(seed_white, 0, 1000000);
            e_flicker = 0.0;
            for (k = 0; k < sections; k = k + 1) begin
                e_flicker = e_flicker + flicker_state[k];
                flicker_state[k] = corner_pole[k] * flicker_state[k]
                                 + corner_drive[k] * 1.0e-6 * $dist_normal(seed_flicker, 0, 1000000);
            end

            // charge of phase 2, referred to the summing node
            charge = cs * (x + e_ktc) - cdac * y * vref + cs * shift
                   - noise_gain * cs * chop * (vos + e_white + e_flicker);

            // finite gain
            summing = noise_gain * cs;
            g = 1.0 / (1.0 + (1.0 + summing / ci) / dc_gain);
            p = (1.0 + 1.0 / dc_gain) * g;
            target = p * v + g * charge / ci;

            // settling and swing
            next = v + settle(target - v, 1.0 / (2.0 * PI * ugf), slew, 0.5 / fs);
            if (next > clip)
                next = clip;
            else if (next < -clip)
                next = -clip;
            v <= next;
        end
    end

endmodule
