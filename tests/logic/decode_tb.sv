`timescale 1ps/1ps

// Decodes captured column_front words with column_back. Each word is taken
// as the signal conversion against an all-zero reset word, so the CDS code
// equals the word's own code.
module decode_tb;

    localparam int PERIOD = 10000;
    localparam int WORDS = 4096;

    logic [18:0] words [0:WORDS-1];
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [8:0]  count = '0;
    logic [7:0]  fine = '0;
    logic        bit0cap = 1'b0;
    logic        stopped = 1'b1;
    logic        take_reset = 1'b0;
    logic        take_signal = 1'b0;
    logic [12:0] code;
    logic        code_valid;
    string       path;
    int          total;

    column_back back (
        .clk, .rst_n, .count, .fine, .bit0cap, .stopped,
        .take_reset, .take_signal, .code, .code_valid
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("total=%d", total)) begin
            $display("error: +words=FILE and +total=N are needed");
            $finish;
        end
        $readmemb(path, words, 0, total - 1);
        @(negedge clk) rst_n = 1'b1;

        for (int k = 0; k < total; k++) begin
            @(negedge clk);
            {stopped, bit0cap, fine, count} = {1'b1, 1'b0, 8'd0, 9'd0};
            take_reset = 1'b1;
            @(negedge clk);
            take_reset = 1'b0;
            {stopped, bit0cap, fine, count} = words[k];
            take_signal = 1'b1;
            @(negedge clk);
            take_signal = 1'b0;
            @(negedge clk);
            $display("code_%0d = %0d", k, $signed(code));
        end
        $finish;
    end

endmodule
