`timescale 1ps/1ps

// The controller and the whole column's counter logic in one image. One
// vector each way, because the co-simulation bridge maps nodes to bits by
// position and separate ports can be reordered.
module column_logic #(
    parameter int LOCK_WAIT = 400
) (
    input  logic [18:0] in,
    output logic [31:0] out
);

    logic        clk;
    logic        rst_n;
    logic        row_start;
    logic [5:0]  trim_in;
    logic        trim_load;
    logic        stop;
    logic [7:0]  tap;

    logic [8:0]  count;
    logic [7:0]  fine;
    logic        bit0cap;
    logic        stopped;

    logic        start;
    logic [5:0]  trim;
    logic        ramp_rst;
    logic        ramp_run;
    logic        az;
    logic        cal_hi;
    logic        cal_lo;
    logic        pix_rst;
    logic        pix_tx;
    logic        load_en;
    logic        clr;
    logic        arm;
    logic [12:0] code;
    logic        code_valid;
    logic        ready;
    logic        take_reset;
    logic        take_signal;

    assign {tap, stop, trim_load, trim_in, row_start, rst_n, clk} = in;

    assign out = {ready, code_valid, code, arm, clr, load_en, pix_tx, pix_rst,
                  cal_lo, cal_hi, az, ramp_run, ramp_rst, trim, start};

    haytap_ctrl #(.LOCK_WAIT(LOCK_WAIT)) control (
        .clk,
        .rst_n,
        .row_start,
        .trim_in,
        .trim_load,
        .start,
        .trim,
        .ramp_rst,
        .ramp_run,
        .az,
        .cal_hi,
        .cal_lo,
        .pix_rst,
        .pix_tx,
        .load_en,
        .clr,
        .arm,
        .take_reset,
        .take_signal,
        .ready
    );

    column_front front (
        .reference(clk),
        .stop,
        .tap,
        .clr,
        .arm,
        .count,
        .fine,
        .bit0cap,
        .stopped
    );

    column_back back (
        .clk,
        .rst_n,
        .count,
        .fine,
        .bit0cap,
        .stopped,
        .take_reset,
        .take_signal,
        .code,
        .code_valid
    );

endmodule
