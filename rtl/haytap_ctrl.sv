`timescale 1ps/1ps

module haytap_ctrl #(
    parameter int LOCK_WAIT = 400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic [5:0] trim_in,
    input  logic       trim_load,
    output logic       start,
    output logic [5:0] trim,
    output logic       ramp_rst,
    output logic       ramp_run,
    output logic       az,
    output logic       cal_hi,
    output logic       cal_lo,
    output logic       pix_rst,
    output logic       pix_tx,
    output logic       load_en,
    output logic       clr,
    output logic       arm,
    output logic       take_reset,
    output logic       take_signal,
    output logic       ready
);

    typedef enum logic [3:0] {
        RELEASE,
        LOCK,
        IDLE,
        AUTO_ZERO,
        AZ_RELEASE,
        RESET_CONVERSION,
        TRANSFER,
        SIGNAL_CONVERSION,
        RESULT
    } state_t;

    localparam logic [5:0] TRIM_NOMINAL = 6'd32;

    state_t      state;
    logic [8:0]  step;
    logic [15:0] lock_count;
    logic        stored_load;
    logic [5:0]  stored_trim;
    logic        in_row;

    function automatic logic [8:0] length_of(input state_t phase);
        case (phase)
            AUTO_ZERO:         return 9'd40;
            AZ_RELEASE:        return 9'd4;
            RESET_CONVERSION:  return 9'd32;
            TRANSFER:          return 9'd30;
            SIGNAL_CONVERSION: return 9'd288;
            RESULT:            return 9'd4;
            default:           return 9'd1;
        endcase
    endfunction

    assign in_row = state >= AUTO_ZERO;

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= RELEASE;
            step <= 9'd0;
            lock_count <= 16'd0;
            stored_load <= 1'b0;
            stored_trim <= TRIM_NOMINAL;
        end else begin
            case (state)
                RELEASE: begin
                    stored_load <= trim_load;
                    stored_trim <= trim_in;
                    lock_count <= 16'd0;
                    state <= LOCK;
                end
                LOCK:
                    if (lock_count == 16'(LOCK_WAIT - 1))
                        state <= IDLE;
                    else
                        lock_count <= lock_count + 16'd1;
                IDLE:
                    if (row_start) begin
                        state <= AUTO_ZERO;
                        step <= 9'd0;
                    end
                default:
                    if (step != length_of(state) - 9'd1)
                        step <= step + 9'd1;
                    else begin
                        step <= 9'd0;
                        case (state)
                            AUTO_ZERO:         state <= AZ_RELEASE;
                            AZ_RELEASE:        state <= RESET_CONVERSION;
                            RESET_CONVERSION:  state <= TRANSFER;
                            TRANSFER:          state <= SIGNAL_CONVERSION;
                            SIGNAL_CONVERSION: state <= RESULT;
                            default:
                                if (row_start)
                                    state <= AUTO_ZERO;
                                else
                                    state <= IDLE;
                        endcase
                    end
            endcase
        end

    // Every output is a flop fed from the state, so each one lags the
    // sequence by the same cycle and all phase lengths are kept.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start <= 1'b0;
            trim <= TRIM_NOMINAL;
            ramp_rst <= 1'b1;
            ramp_run <= 1'b0;
            az <= 1'b1;
            cal_hi <= 1'b0;
            cal_lo <= 1'b0;
            pix_rst <= 1'b0;
            pix_tx <= 1'b0;
            load_en <= 1'b0;
            clr <= 1'b1;
            arm <= 1'b0;
            take_reset <= 1'b0;
            take_signal <= 1'b0;
            ready <= 1'b0;
        end else begin
            start <= 1'b1;
            cal_hi <= 1'b0;
            cal_lo <= 1'b0;
            // the trim goes to ramp_gen when the lock wait begins, so its
            // current has settled before the first conversion
            if (state == LOCK)
                trim <= stored_load ? stored_trim : TRIM_NOMINAL;
            if (state == IDLE && !ready)
                ready <= 1'b1;

            load_en <= in_row;

            // pixel reset and auto-zero, ramp pedestal; between rows the
            // comparator stays auto-zeroed, so that its inputs start a row
            // settled and not from where power-up or leakage left them
            az <= state == AUTO_ZERO || !in_row;
            pix_rst <= state == AUTO_ZERO && step < 9'd8;

            // ramp and window
            ramp_rst <= !in_row || state == TRANSFER || state == RESULT
                     || (state == AUTO_ZERO && step < 9'd8)
                     || (state == RESET_CONVERSION && step < 9'd2);
            ramp_run <= (state == AUTO_ZERO && step >= 9'd8 && step < 9'd24)
                     || (state == RESET_CONVERSION && step >= 9'd2)
                     || state == SIGNAL_CONVERSION;
            arm <= (state == RESET_CONVERSION && step >= 9'd2)
                || state == SIGNAL_CONVERSION;

            // transfer
            pix_tx <= state == TRANSFER && step >= 9'd4 && step < 9'd12;

            // column clear and result strobes
            clr <= !in_row || state == AUTO_ZERO || state == AZ_RELEASE
                || (state == RESET_CONVERSION && step == 9'd0)
                || (state == TRANSFER && step >= 9'd4 && step < 9'd28)
                || (state == RESULT && step == 9'd3);
            take_reset <= state == TRANSFER && step == 9'd2;
            take_signal <= state == RESULT && step == 9'd2;
        end

endmodule
