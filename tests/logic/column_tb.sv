`timescale 1ps/1ps

module column_tb;

    localparam int PERIOD = 10000;
    localparam int LSB = 625;
    localparam int NO_STOP = -1;
    localparam int CODE_MAX = 4095;

    // 150 mV and the crossing of a reset level, in LSB
    localparam int RESET_LSB = 256;
    localparam int STEP_LSB = 768;

    logic        reference = 1'b0;
    logic        rst_n = 1'b0;
    logic        row_start = 1'b0;
    logic [7:0]  tap = 8'd0;
    logic        stop = 1'b0;

    logic        start, ramp_rst, ramp_run, az, cal_hi, cal_lo;
    logic        pix_rst, pix_tx, load_en, clr, arm, ready;
    logic        take_reset, take_signal;
    logic [5:0]  trim;
    logic [8:0]  count;
    logic [7:0]  fine;
    logic        bit0cap, stopped;
    logic [12:0] code;
    logic        code_valid;

    int reset_delay;
    int signal_delay;
    int window;
    int delay;
    int checks = 0;
    int failures = 0;

    haytap_ctrl #(.LOCK_WAIT(8)) control (
        .clk(reference), .rst_n, .row_start, .trim_in(6'd0), .trim_load(1'b0),
        .start, .trim, .ramp_rst, .ramp_run, .az, .cal_hi, .cal_lo,
        .pix_rst, .pix_tx, .load_en, .clr, .arm, .take_reset, .take_signal, .ready
    );

    column_front front (
        .reference, .stop, .tap, .clr, .arm, .count, .fine, .bit0cap, .stopped
    );

    column_back back (
        .clk(reference), .rst_n, .count, .fine, .bit0cap, .stopped,
        .take_reset, .take_signal, .code, .code_valid
    );

    always #(PERIOD / 2) reference = ~reference;

    // sixteen phases, tap k rising (k + 1) LSB after the reference
    for (genvar k = 0; k < 8; k++) begin : line
        always @(reference) tap[k] <= #((k + 1) * LSB) reference;
    end

    // comparator stand-in: the stop rises a set time after the ramp starts
    always @(posedge pix_rst) window = 0;

    always @(posedge arm) begin
        delay = (window == 0) ? reset_delay : signal_delay;
        window++;
        if (delay != NO_STOP)
            stop <= #(delay) 1'b1;
    end

    always @(posedge ramp_rst) stop <= 1'b0;

    function automatic int ideal(input int reset_time, input int signal_time);
        int difference;
        if (reset_time == NO_STOP || signal_time == NO_STOP)
            return CODE_MAX;
        difference = signal_time / LSB - reset_time / LSB;
        return difference > CODE_MAX ? CODE_MAX : difference;
    endfunction

    task automatic convert(input int reset_time, input int signal_time,
                           input int tolerance, input string label);
        int expected;
        int got;
        reset_delay = reset_time;
        signal_delay = signal_time;
        expected = ideal(reset_time, signal_time);

        @(posedge reference) row_start <= 1'b1;
        @(posedge pix_rst) row_start <= 1'b0;
        @(posedge code_valid);
        #1;
        got = $signed(code);
        checks++;
        if (got > expected + tolerance || got < expected - tolerance) begin
            failures++;
            $display("FAIL %s: code %0d, expected %0d", label, got, expected);
        end
        repeat (3) @(posedge reference);
    endtask

    initial begin
        int nominal;
        nominal = RESET_LSB * LSB + LSB / 2;

        repeat (3) @(posedge reference);
        rst_n <= 1'b1;
        wait (ready);

        // both conversions over one period, mid-LSB
        for (int k = 0; k < 16; k++)
            convert(nominal + k * LSB, nominal + (STEP_LSB + 15) * LSB, 0,
                    $sformatf("reset phase %0d", k));
        for (int k = 0; k < 16; k++)
            convert(nominal, nominal + (STEP_LSB + k) * LSB, 0,
                    $sformatf("signal phase %0d", k));

        // across a rising and a falling edge in 10 ps steps
        for (int edge_time = 0; edge_time <= PERIOD / 2; edge_time += PERIOD / 2)
            for (int offset = -100; offset <= 100; offset += 10) begin
                convert(RESET_LSB * LSB + edge_time + offset, nominal + STEP_LSB * LSB, 1,
                        $sformatf("reset edge %0d%+0d ps", edge_time, offset));
                convert(nominal, (RESET_LSB + STEP_LSB) * LSB + edge_time + offset, 1,
                        $sformatf("signal edge %0d%+0d ps", edge_time, offset));
            end

        // full scale: 800, 850 and 950 mV steps, and no stop
        convert(nominal, nominal + 4096 * LSB, 0, "800 mV");
        convert(nominal, nominal + 4352 * LSB, 0, "850 mV");
        convert(nominal, nominal + 4864 * LSB, 0, "950 mV");
        convert(nominal, NO_STOP, 0, "signal without stop");
        convert(NO_STOP, nominal + STEP_LSB * LSB, 0, "reset without stop");
        convert(NO_STOP, NO_STOP, 0, "neither conversion stops");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2000 * PERIOD * 100);
        $display("timeout");
        $finish;
    end

endmodule
