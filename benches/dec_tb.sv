// ------------------------------------------------------------------------
// dec_tb.sv  kv_sinc3 driven from a bitstream case
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module dec_tb;

    localparam real HALF_PERIOD = 488.28125;    // 1.024 MHz

    logic               clk  = 1'b0;
    logic               rst  = 1'b1;
    logic               din  = 1'b0;
    logic               din2 = 1'b0;
    logic               ord3 = 1'b0;
    logic               mode = 1'b0;
    logic signed [21:0] word;
    logic               valid;

    kv_sinc3 dut (.clk(clk), .rst(rst), .din(din), .din2(din2), .ord3(ord3), .word(word), .valid(valid));

    always #(HALF_PERIOD) clk = ~clk;

    string  case_path, words_path;
    integer case_file, words_file, symbol, cycle;

    // Inputs change at the falling edge and outputs are read at the next one,
    // so every strobe is written with the rising edge that loaded it.
    initial begin
        if (!$value$plusargs("case=%s", case_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "dec_tb: give +case=FILE and +words=FILE");
        case_file = $fopen(case_path, "r");
        if (case_file == 0)
            $fatal(1, "dec_tb: cannot read %s", case_path);
        words_file = $fopen(words_path, "w");
        if (words_file == 0)
            $fatal(1, "dec_tb: cannot write %s", words_path);

        cycle = 0;
        @(negedge clk);
        symbol = $fgetc(case_file);
        while (symbol != -1) begin
            if (symbol == "#") begin
                while (symbol != -1 && symbol != "\n")
                    symbol = $fgetc(case_file);
            end else if (symbol == "r" || symbol == "R" || (symbol >= "0" && symbol <= "3")) begin
                rst = (symbol == "r" || symbol == "R");
                din = (symbol == "1" || symbol == "3");
                din2 = (symbol == "2" || symbol == "3");

                // ord3 must be taken only while rst is high, so between
                // resets it is driven to the other mode.
                if (rst)
                    mode = (symbol == "R");
                ord3 = rst ? mode : ~mode;

                @(negedge clk);
                if (valid !== 1'b0)
                    $fdisplay(words_file, "%0d %b %b", cycle, valid, word);
                cycle = cycle + 1;
            end else if (symbol != "\n" && symbol != " " && symbol != "\r") begin
                $fatal(1, "dec_tb: unexpected symbol %c in %s", symbol, case_path);
            end
            symbol = $fgetc(case_file);
        end

        $fdisplay(words_file, "end %0d", cycle);
        $fclose(words_file);
        $fclose(case_file);
        $finish;
    end

endmodule
