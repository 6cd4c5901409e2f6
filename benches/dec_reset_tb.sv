// ------------------------------------------------------------------------
// dec_reset_tb.sv  unknown output bits of kv_sinc3 around reset
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_reset_tb;

    localparam real HALF_PERIOD  = 488.28125;   // 1.024 MHz
    localparam int  FIRST_RESET  = 4;           // cycles at the start
    localparam int  SECOND_AT    = 1000;        // mid-stream reset, off the decimation phase
    localparam int  SECOND_RESET = 3;

    logic               clk  = 1'b0;
    logic               rst  = 1'bx;
    logic               din  = 1'bx;
    logic               din2 = 1'bx;
    logic               ord3 = 1'bx;
    logic               mode = 1'bx;
    logic signed [21:0] word;
    logic               valid;

    kv_sinc3 dut (.clk(clk), .rst(rst), .din(din), .din2(din2), .ord3(ord3), .word(word), .valid(valid));

    always #(HALF_PERIOD) clk = ~clk;

    string  case_path;
    integer case_file, symbol, cycle, samples, unknown;

    // ---- one clock edge, then count unknown output bits -----------------
    // The bits are unknown whenever reset is asserted and ord3 whenever it
    // is not, so a reset that let a bit through, or a mode taken outside
    // reset, would show here as unknown words.
    task automatic step(input logic reset, input logic bit_in, input logic bit2_in, input logic mode_in);
        rst  = reset;
        din  = reset ? 1'bx : bit_in;
        din2 = reset ? 1'bx : bit2_in;
        ord3 = reset ? mode_in : 1'bx;
        @(negedge clk);
        samples = samples + 1;
        if (valid !== 1'b0 && valid !== 1'b1)
            unknown = unknown + 1;
        for (int index = 0; index < 22; index++)
            if (word[index] !== 1'b0 && word[index] !== 1'b1)
                unknown = unknown + 1;
        cycle = cycle + 1;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_path))
            $fatal(1, "dec_reset_tb: give +case=FILE");
        case_file = $fopen(case_path, "r");
        if (case_file == 0)
            $fatal(1, "dec_reset_tb: cannot read %s", case_path);

        cycle   = 0;
        samples = 0;
        unknown = 0;

        // Outputs are unknown until the first reset edge, so nothing before
        // it is sampled. ord3 stays unknown until the case's own reset.
        @(negedge clk);
        repeat (FIRST_RESET)
            step(1'b1, 1'b0, 1'b0, 1'bx);

        symbol = $fgetc(case_file);
        while (symbol != -1) begin
            if (symbol == "#") begin
                while (symbol != -1 && symbol != "\n")
                    symbol = $fgetc(case_file);
            end else if (symbol == "r" || symbol == "R" || (symbol >= "0" && symbol <= "3")) begin
                if (symbol == "r" || symbol == "R")
                    mode = (symbol == "R");
                if (cycle == SECOND_AT)
                    repeat (SECOND_RESET)
                        step(1'b1, 1'b0, 1'b0, mode);
                step(symbol == "r" || symbol == "R", symbol == "1" || symbol == "3",
                     symbol == "2" || symbol == "3", mode);
            end else if (symbol != "\n" && symbol != " " && symbol != "\r") begin
                $fatal(1, "dec_reset_tb: unexpected symbol %c in %s", symbol, case_path);
            end
            symbol = $fgetc(case_file);
        end

        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown);
        $display("end %0d", cycle);
        $fclose(case_file);
        $finish;
    end

endmodule
