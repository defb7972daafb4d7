`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD = 10000;
    localparam int OUTPUTS = 32;

    logic        reference = 1'b0;
    logic        rst_n = 1'b0;
    logic        row_start = 1'b0;
    logic [5:0]  trim_in = 6'bx;
    logic        trim_load = 1'bx;
    logic [8:0]  count = 9'bx;
    logic [7:0]  fine = 8'bx;
    logic        bit0cap = 1'bx;
    logic        stopped = 1'bx;
    logic [31:0] out;
    logic [OUTPUTS-1:0] unknown = '0;
    int          samples = 0;

    haytap_logic dut (
        .in({stopped, bit0cap, fine, count, trim_load, trim_in, row_start, rst_n, reference}),
        .out
    );

    always #(PERIOD / 2) reference = ~reference;

    // Sample just after every edge of either polarity, from the first
    // picosecond of reset on, and remember each output bit ever unknown.
    always @(reference or rst_n) begin
        #1;
        samples++;
        for (int k = 0; k < OUTPUTS; k++)
            if (out[k] !== 1'b0 && out[k] !== 1'b1)
                unknown[k] = 1'b1;
    end

    initial begin
        // reset with unknown inputs, released with the stored trim offered
        repeat (4) @(posedge reference);
        #(PERIOD / 4);
        rst_n = 1'b1;
        trim_in = 6'd45;
        trim_load = 1'b1;
        count = 9'd0;
        fine = 8'd0;
        bit0cap = 1'b0;
        stopped = 1'b0;
        wait (out[31]);

        // a row, then a reset in the middle of the next one
        row_start = 1'b1;
        wait (out[30]);
        repeat (100) @(posedge reference);
        #(PERIOD / 4);
        rst_n = 1'b0;
        count = 9'bx;
        fine = 8'bx;
        repeat (3) @(posedge reference);
        #(PERIOD / 4);
        rst_n = 1'b1;
        count = 9'd0;
        fine = 8'd0;
        repeat (40) @(posedge reference);

        $display("samples = %0d", samples);
        $display("trim = %0d", out[6:1]);
        $display("unknown_outputs = %0d", $countones(unknown));
        for (int k = 0; k < OUTPUTS; k++)
            if (unknown[k]) $display("unknown out[%0d]", k);
        $finish;
    end

    initial begin
        #(5000 * PERIOD);
        $display("timeout");
        $finish;
    end

endmodule
