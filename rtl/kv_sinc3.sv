// ------------------------------------------------------------------------
// kv_sinc3.sv  sinc3 decimator by 128
// ------------------------------------------------------------------------
module kv_sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               din,
    output logic signed [21:0] word,
    output logic               valid
);

    // The state carries 23 bits and wraps, as a Hogenauer decimator may. Full
    // scale is +-2^21, so only the final result is clamped to 22 bits.
    localparam int WIDTH = 23;

    localparam logic signed [WIDTH-1:0] WORD_MAX = 23'sd2097151;
    localparam logic signed [WIDTH-1:0] WORD_MIN = -23'sd2097152;

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic        [6:0]       phase;

    // ---- integrators at the modulator clock --------------------------------
    assign sample = din ? 23'sd1 : -23'sd1;

    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase  <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 7'd1;
        end
    end

    // ---- combs at the output rate ------------------------------------------
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1  - delay2;
    assign comb3 = comb2  - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;

                if (comb3 > WORD_MAX)
                    word <= WORD_MAX[21:0];
                else if (comb3 < WORD_MIN)
                    word <= WORD_MIN[21:0];
                else
                    word <= comb3[21:0];
            end
        end
    end

endmodule
