// ------------------------------------------------------------------------
// kv_sinc3.sv  decimator by 128, sinc3 or cascade sinc4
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

    logic                    cascade;
    logic signed [1:0]       second, first_last, second_last, second_before;
    logic signed [6:0]       cascade_sample;
    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3, integ4;
    logic signed [WIDTH-1:0] delay1, delay2, delay3, delay4;
    logic signed [WIDTH-1:0] comb_in, comb1, comb2, comb3, comb4, result;
    logic        [6:0]       phase;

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
    assign result  = cascade ? comb4 >>> SHIFT : comb3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            delay4 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= comb_in;
                delay2 <= comb1;
                delay3 <= comb2;
                if (cascade)
                    delay4 <= comb3;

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
