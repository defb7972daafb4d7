`timescale 1ps/1ps

module column_back (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:0]  count,
    input  logic [7:0]  fine,
    input  logic        bit0cap,
    input  logic        stopped,
    input  logic        take_reset,
    input  logic        take_signal,
    output logic [12:0] code,
    output logic        code_valid
);

    localparam logic [12:0] FULL_SCALE = 13'h1fff;
    localparam logic signed [13:0] CODE_MAX = 14'sd4095;
    localparam logic signed [13:0] CODE_MIN = -14'sd4096;

    // Pick the nearest of the sixteen cyclic thermometer words, so a bubble
    // costs at most one phase instead of flipping the half-period decision.
    function automatic logic [3:0] phase_of(input logic [7:0] taps);
        logic [7:0] word;
        logic [3:0] best;
        int distance;
        int lowest;
        lowest = 9;
        best = 4'd0;
        for (int p = 0; p < 16; p++) begin
            word = (p <= 8) ? 8'hff >> (8 - p) : 8'hff << (p - 8);
            distance = 0;
            for (int k = 0; k < 8; k++)
                distance += int'(taps[k] ^ word[k]);
            if (distance < lowest) begin
                lowest = distance;
                best = 4'(p);
            end
        end
        return best;
    endfunction

    // Mid-period the parity comes from bit0cap, near a rising edge from the
    // falling-edge stop register: each is used a quarter period from its race.
    function automatic logic [12:0] conversion(input logic [8:0] counted,
                                               input logic [7:0] taps,
                                               input logic parity,
                                               input logic done);
        logic [3:0] phase;
        logic [8:0] coarse;
        phase = phase_of(taps);
        if (phase >= 4'd4 && phase <= 4'd11)
            coarse = (counted[0] == parity) ? counted : counted - 9'd1;
        else if (phase >= 4'd12)
            coarse = counted - 9'd1;
        else
            coarse = counted;
        return done ? {coarse, phase} : FULL_SCALE;
    endfunction

    logic [12:0] present;
    logic [12:0] reset_code;
    logic        reset_missing;
    logic signed [13:0] difference;

    assign present = conversion(count, fine, bit0cap, stopped);
    assign difference = $signed({1'b0, present}) - $signed({1'b0, reset_code});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_code <= 13'd0;
            reset_missing <= 1'b0;
            code <= 13'd0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= take_signal;
            if (take_reset) begin
                reset_code <= present;
                reset_missing <= ~stopped;
            end
            if (take_signal) begin
                if (reset_missing || difference > CODE_MAX)
                    code <= CODE_MAX[12:0];
                else if (difference < CODE_MIN)
                    code <= CODE_MIN[12:0];
                else
                    code <= difference[12:0];
            end
        end

endmodule
