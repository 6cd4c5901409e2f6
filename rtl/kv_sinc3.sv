// ------------------------------------------------------------------------
// kv_sinc3.sv  decimator by 128, sinc3 or compensated cascade sinc4
// ------------------------------------------------------------------------
module kv_sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               din,
    input  logic               din2,
    input  logic               ord3,
    output logic signed [21:0] word,
    output logic               valid
);

    // The state carries 35 bits and wraps, as a Hogenauer decimator may. The
    // largest sinc4 result, 33 * 2^28, fits in 35 bits, and the base mode's
    // result reads the same as in the 23 bits it needs.
    localparam int WIDTH = 35;
    localparam int SHIFT = 7;       // sinc4 gain 2^28 to full scale 2^21

    localparam logic signed [WIDTH-1:0] WORD_MAX = 35'sd2097151;
    localparam logic signed [WIDTH-1:0] WORD_MIN = -35'sd2097152;

    // Any two bitstreams keep the shifted sinc4 result within +-(2^21 + 2731):
    // its taps sum to 2^28 on q1 and the absolute taps of their second
    // difference to 43692 on 8 q2. That takes 23 bits, and the droop filter's
    // sum in eighths, at most 24 times as large, takes 27, so no word wraps.
    localparam int SINC4_WIDTH = 23;
    localparam int DROOP_WIDTH = 27;
    localparam int DROOP_SHIFT = 3;     // taps in eighths

    logic                          cascade;
    logic signed [1:0]             second, first_last, second_last, second_before;
    logic signed [6:0]             cascade_sample;
    logic signed [WIDTH-1:0]       sample;
    logic signed [WIDTH-1:0]       integ1, integ2, integ3, integ4;
    logic signed [WIDTH-1:0]       delay1, delay2, delay3, delay4;
    logic signed [WIDTH-1:0]       comb_in, comb1, comb2, comb3, comb4, result;
    logic signed [SINC4_WIDTH-1:0] sinc4, sinc4_last1, sinc4_last2, sinc4_last3, sinc4_last4;
    logic signed [DROOP_WIDTH-1:0] droop_outer, droop_inner, droop_centre, droop_eighths, droop_result;
    logic        [6:0]             phase;

    // ---- mode, taken while rst is high ---------------------------------------
    always_ff @(posedge clk)
        if (rst)
            cascade <= ord3;

    // ---- cascade sample ------------------------------------------------------
    // The delayed levels reset to 0, so the bits before reset count as zero
    // and the first two samples after it are partial.
    assign second = din2 ? 2'sd1 : -2'sd1;
    assign cascade_sample = 7'(first_last) - 7'sd8 * (7'(second) - 7'sd2 * 7'(second_last) + 7'(second_before));

    always_ff @(posedge clk) begin
        if (rst) begin
            first_last    <= '0;
            second_last   <= '0;
            second_before <= '0;
        end else if (cascade) begin
            first_last    <= din ? 2'sd1 : -2'sd1;
            second_last   <= second;
            second_before <= second_last;
        end
    end

    // ---- integrators at the modulator clock --------------------------------
    assign sample = cascade ? WIDTH'(cascade_sample) : (din ? 35'sd1 : -35'sd1);

    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            integ4 <= '0;
            phase  <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            if (cascade)
                integ4 <= integ4 + integ3;
            phase  <= phase + 7'd1;
        end
    end

    // ---- combs at the output rate ------------------------------------------
    assign comb_in = cascade ? integ4 : integ3;
    assign comb1   = comb_in - delay1;
    assign comb2   = comb1   - delay2;
    assign comb3   = comb2   - delay3;
    assign comb4   = comb3   - delay4;

    // The shift rounds toward minus infinity.
    assign sinc4   = SINC4_WIDTH'(comb4 >>> SHIFT);

    // ---- droop compensation of the cascade words -----------------------------
    // w[k] = (x[k] + x[k-4]) / 8 - (x[k-1] + x[k-3]) / 2 + 7 x[k-2] / 4, taken on
    // the strobe's own sinc4 result, so the strobes keep their edges and the
    // words move two words later. The last shift rounds toward minus infinity.
    assign droop_outer   = DROOP_WIDTH'(sinc4) + DROOP_WIDTH'(sinc4_last4);
    assign droop_inner   = DROOP_WIDTH'(sinc4_last1) + DROOP_WIDTH'(sinc4_last3);
    assign droop_centre  = DROOP_WIDTH'(sinc4_last2);
    assign droop_eighths = droop_outer - (droop_inner <<< 2) + (droop_centre <<< 4) - (droop_centre <<< 1);
    assign droop_result  = droop_eighths >>> DROOP_SHIFT;

    assign result  = cascade ? WIDTH'(droop_result) : comb3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            delay4      <= '0;
            sinc4_last1 <= '0;
            sinc4_last2 <= '0;
            sinc4_last3 <= '0;
            sinc4_last4 <= '0;
            word        <= '0;
            valid       <= 1'b0;
        end else begin
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= comb_in;
                delay2 <= comb1;
                delay3 <= comb2;
                if (cascade) begin
                    delay4      <= comb3;
                    sinc4_last1 <= sinc4;
                    sinc4_last2 <= sinc4_last1;
                    sinc4_last3 <= sinc4_last2;
                    sinc4_last4 <= sinc4_last3;
                end

                if (result > WORD_MAX)
                    word <= WORD_MAX[21:0];
                else if (result < WORD_MIN)
                    word <= WORD_MIN[21:0];
                else
                    word <= result[21:0];
            end
        end
    end

endmodule
