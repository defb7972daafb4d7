`timescale 1ps/1ps

module column_front (
    input  logic       reference,
    input  logic       stop,
    input  logic [7:0] tap,
    input  logic       clr,
    input  logic       arm,
    output logic [8:0] count,
    output logic [7:0] fine,
    output logic       bit0cap,
    output logic       stopped
);

    logic enable;
    logic gated;
    logic capture;

    // stop register on the falling edge
    always_ff @(negedge reference or posedge clr)
        if (clr)
            stopped <= 1'b0;
        else if (arm && stop)
            stopped <= 1'b1;

    // The gate's latch is transparent while reference is low, and the enable
    // only moves after a falling edge, so a clock pulse is never cut.
    assign enable = arm & ~stopped;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(reference),
        .GATE(enable),
        .GCLK(gated)
    );

    // ripple counter
    always_ff @(posedge gated or posedge clr)
        if (clr)
            count[0] <= 1'b0;
        else
            count[0] <= ~count[0];

    for (genvar k = 1; k < 9; k++) begin : ripple
        always_ff @(negedge count[k-1] or posedge clr)
            if (clr)
                count[k] <= 1'b0;
            else
                count[k] <= ~count[k];
    end

    // captures on the raw stop, closed outside the window
    assign capture = stop & arm;

    always_ff @(posedge capture or posedge clr)
        if (clr) begin
            fine <= 8'd0;
            bit0cap <= 1'b0;
        end else begin
            fine <= tap;
            bit0cap <= count[0];
        end

endmodule
