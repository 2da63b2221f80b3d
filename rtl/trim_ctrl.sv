// Offset trim controller. With the modulator's input shorted, a sinc2 decimate-by-256 of BS gives
// one word every 256 CLKS periods, and each trial code is held for three words with only the third
// used. A successive approximation sets the five bits from the word's sign, the codes c and c + 1
// are then compared by the size of their words and the smaller kept. A last word at that code must
// lie within half the step just measured (at most HALF_WIDEST) plus WORD_ERROR for DONE, else FAIL
// is raised with the code left there.

module trim_ctrl #(
    // counts: half the widest measured step (1.055 mV), and the word's error (3.8 + 3 x 1.9)
    parameter int HALF_WIDEST = 69,
    parameter int WORD_ERROR = 10
) (
    input  logic       clks,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bs,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    localparam int WIDTH = 18;
    localparam logic signed [WIDTH-1:0] PLUS_ONE = 1;
    localparam logic signed [WIDTH-1:0] MINUS_ONE = -1;

    // three words a code, the third used
    localparam logic [1:0] LAST_WORD = 2'd2;

    typedef enum logic [1:0] {IDLE, SEARCH, COMPARE, VERIFY} state_t;

    // reset and start synchronisers
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic       start_pulse;
    logic       begin_search;

    always_ff @(posedge clks or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clks or negedge reset_n)
        if (!reset_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};

    assign start_pulse = start_sync[1] & ~start_sync[2];

    // sinc2 decimator
    logic signed [WIDTH-1:0] integral1, integral2, last_integral2, difference1, last_difference1;
    logic signed [WIDTH-1:0] word;
    logic [7:0]              phase;
    logic                    word_ready;

    always_ff @(posedge clks or negedge reset_n)
        if (!reset_n) begin
            integral1 <= '0;
            integral2 <= '0;
            last_integral2 <= '0;
            last_difference1 <= '0;
            word <= '0;
            phase <= '0;
            word_ready <= 1'b0;
        end else begin
            integral1 <= integral1 + (bs ? PLUS_ONE : MINUS_ONE);
            integral2 <= integral2 + integral1;
            word_ready <= 1'b0;
            if (begin_search)
                phase <= '0;
            else
                phase <= phase + 8'd1;
            if (phase == 8'd255 && !begin_search) begin
                last_integral2 <= integral2;
                last_difference1 <= difference1;
                word <= difference1 - last_difference1;
                word_ready <= 1'b1;
            end
        end

    assign difference1 = integral2 - last_integral2;

    // search
    state_t                  state;
    logic [4:0]              unsigned_code, lower;
    logic [2:0]              bit_index;
    logic [1:0]              words;
    logic signed [WIDTH-1:0] lower_word, upper_word;
    logic signed [WIDTH:0]   window, half;
    logic signed [WIDTH-1:0] low, high;
    logic [4:0]              kept;
    logic                    used;

    function automatic logic signed [WIDTH:0] magnitude(input logic signed [WIDTH-1:0] value);
        return value < 0 ? -(WIDTH+1)'(value) : (WIDTH+1)'(value);
    endfunction

    assign begin_search = start_pulse && state == IDLE;
    assign used = word_ready && words == LAST_WORD;

    // trial bit: a positive word asks for a lower code
    assign kept = word[WIDTH-1] ? unsigned_code : unsigned_code & ~(5'd1 << bit_index);

    // c and c + 1, one measured in the search and the other after it
    assign low = unsigned_code == lower ? word : lower_word;
    assign high = unsigned_code == lower ? upper_word : word;
    assign half = ((WIDTH+1)'(high) - (WIDTH+1)'(low)) >>> 1;

    // Code = unsigned_code - 16, so two's complement flips the top bit.
    assign trim = {~unsigned_code[4], unsigned_code[3:0]};
    assign busy = state != IDLE;

    always_ff @(posedge clks or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            unsigned_code <= 5'd16;
            lower <= 5'd16;
            lower_word <= '0;
            upper_word <= '0;
            window <= '0;
            bit_index <= 3'd4;
            words <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (begin_search) begin
            state <= SEARCH;
            unsigned_code <= 5'b10000;
            bit_index <= 3'd4;
            words <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (word_ready) begin
            words <= used ? '0 : words + 2'd1;
            if (used)
                case (state)
                    SEARCH: begin
                        if (bit_index != 3'd0) begin
                            unsigned_code <= kept | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end else begin
                            // The other of c and c + 1 is measured next. At the top code, that is c - 1.
                            if (!word[WIDTH-1] || unsigned_code == 5'd31) begin
                                lower <= unsigned_code - 5'd1;
                                upper_word <= word;
                                unsigned_code <= unsigned_code - 5'd1;
                            end else begin
                                lower <= unsigned_code;
                                lower_word <= word;
                                unsigned_code <= unsigned_code + 5'd1;
                            end
                            state <= COMPARE;
                        end
                    end

                    // Half the step just measured sets the window, so a code past the range's end fails.
                    COMPARE: begin
                        window <= (half > HALF_WIDEST ? (WIDTH+1)'(HALF_WIDEST) : half) + WORD_ERROR;
                        unsigned_code <= magnitude(high) < magnitude(low) ? lower + 5'd1 : lower;
                        state <= VERIFY;
                    end

                    VERIFY: begin
                        if (magnitude(word) <= window)
                            done <= 1'b1;
                        else
                            fail <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
        end

endmodule
