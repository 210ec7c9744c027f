// ----------------------------------------------------------------------------
// sslms_engine.sv
// Sign-sign LMS calibration engine of the second-IF stage
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sslms_engine #(
    // Update polarities, +1 steps up when the error and the regressor agree.
    // A higher phase code delays LO_I and advances LO_Q, and a higher gain code
    // raises the Q mixer's gain, so at the pilot both raise y along x1 and x2:
    // they must step down on agreement. A higher offset code adds a positive
    // comparator offset, so it must step down on a high error sign. The
    // derivation is written out in the datasheet, section 7.
    parameter int PHASE_POLARITY  = -1,
    parameter int GAIN_POLARITY   = -1,
    parameter int OFFSET_POLARITY = 1,

    parameter int CAL_CLOCKS     = 6000,
    parameter int CHOP_PERIOD    = 16,
    parameter int GEAR_PERIOD    = 512,
    parameter int FIRST_STEP_LOG = 6,
    // reset value of the chop window counter; a short transistor run sets it
    // near the end of a window to see both chop states
    parameter int CHOP_START     = 0,
    // Clocks after enable for which the regressor paths' antialias coupling
    // is held at its common mode: the regressor mixers' power-up step and
    // their 350 ns start-up drift would otherwise decay through the
    // coupling's 1 us time constant into the regressor comparators. Three
    // clocks are 600 ns at 5 MHz.
    parameter int SETTLE_CLOCKS  = 3
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        calibrate,
    input  logic        preset,
    input  logic [10:0] preset_phase,
    input  logic [10:0] preset_gain,
    input  logic [10:0] preset_offset,
    input  logic        sign_error,
    input  logic        sign_x1,
    input  logic        sign_x2,
    output logic        chop,
    output logic        chop_b,
    output logic        enable,
    output logic        settle,
    output logic        cal_done,
    output logic [10:0] code_phase,
    output logic [10:0] code_gain,
    output logic [10:0] code_offset,
    output logic [14:0] select_phase,
    output logic [14:0] select_b_phase,
    output logic [14:0] select_gain,
    output logic [14:0] select_b_gain,
    output logic [14:0] select_offset,
    output logic [14:0] select_b_offset
);

    localparam logic [13:0] ACC_MID = 14'd8192;
    localparam logic [13:0] ACC_MAX = 14'd16383;

    // ------------------------------------------------------------------ state
    logic [13:0] acc_phase, acc_gain, acc_offset;
    logic [12:0] clock_count;
    logic [3:0]  chop_count;
    logic [2:0]  step_log;
    logic        chop_last, chop_before;
    logic        enable_last;
    logic [1:0]  settle_count;
    logic        settle_last;
    logic        error_q, x1_q, x2_q, chop_q, usable_q;

    // ------------------------------------------------------------------ sample qualification
    // The signs seen at an edge were decided at the edge before, so they are
    // usable when the comparators were clocked then, with the antialias
    // coupling already released, and the chop had not toggled at the edge
    // before that. An unknown sign makes the condition
    // unknown, which an if statement takes as false.
    logic sample_known, sample_usable;
    assign sample_known  = ((sign_error ^ sign_error) == 1'b0)
                        && ((sign_x1 ^ sign_x1) == 1'b0)
                        && ((sign_x2 ^ sign_x2) == 1'b0);
    assign sample_usable = enable && enable_last && !settle_last && (chop_last == chop_before);

    // ------------------------------------------------------------------ sign products
    logic up_phase, up_gain, up_offset;
    assign up_phase  = (PHASE_POLARITY > 0) ==  (error_q == (x1_q ^ chop_q));
    assign up_gain   = (GAIN_POLARITY > 0)  ==  (error_q == (x2_q ^ chop_q));
    assign up_offset = (OFFSET_POLARITY > 0) == !error_q;

    function automatic logic [13:0] stepped(input logic [13:0] acc, input logic up,
                                            input logic [2:0] shift);
        logic [14:0] size;
        size = 15'd1 << shift;
        if (up)
            stepped = ({1'b0, acc} + size > {1'b0, ACC_MAX}) ? ACC_MAX : acc + size[13:0];
        else
            stepped = ({1'b0, acc} < size) ? 14'd0 : acc - size[13:0];
    endfunction

    // ------------------------------------------------------------------ sequencer and accumulators
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            acc_phase   <= ACC_MID;
            acc_gain    <= ACC_MID;
            acc_offset  <= ACC_MID;
            clock_count <= '0;
            chop_count  <= 4'(CHOP_START);
            step_log    <= 3'(FIRST_STEP_LOG);
            chop        <= 1'b0;
            chop_last   <= 1'b0;
            chop_before <= 1'b0;
            enable      <= 1'b0;
            enable_last <= 1'b0;
            settle       <= 1'b1;
            settle_count <= '0;
            settle_last  <= 1'b1;
            cal_done    <= 1'b0;
            error_q     <= 1'b0;
            x1_q        <= 1'b0;
            x2_q        <= 1'b0;
            chop_q      <= 1'b0;
            usable_q    <= 1'b0;
        end else begin
            chop_before <= chop_last;
            chop_last   <= chop;
            enable_last <= enable;
            enable      <= calibrate && !cal_done;
            settle_last <= settle;

            // the coupling is held from reset until SETTLE_CLOCKS edges after
            // enable, and again whenever enable falls
            if (!enable) begin
                settle       <= 1'b1;
                settle_count <= '0;
            end else if (settle) begin
                settle_count <= settle_count + 2'd1;
                if (settle_count == 2'(SETTLE_CLOCKS - 1))
                    settle <= 1'b0;
            end

            // sign registers
            error_q <= sign_error;
            x1_q    <= sign_x1;
            x2_q    <= sign_x2;
            chop_q  <= chop_last;
            if (sample_known && sample_usable && !preset)
                usable_q <= 1'b1;
            else
                usable_q <= 1'b0;

            // A preset wins over an update while the sequencer runs on, so a held
            // run can still enable the regressor mixers and the comparators.
            if (preset) begin
                acc_phase  <= {preset_phase, 3'b000};
                acc_gain   <= {preset_gain, 3'b000};
                acc_offset <= {preset_offset, 3'b000};
            end else if (enable && usable_q) begin
                acc_phase  <= stepped(acc_phase, up_phase, step_log);
                acc_gain   <= stepped(acc_gain, up_gain, step_log);
                acc_offset <= stepped(acc_offset, up_offset, step_log);
            end

            if (enable) begin
                chop_count <= chop_count + 4'd1;
                if (chop_count == 4'(CHOP_PERIOD - 1))
                    chop <= ~chop;

                clock_count <= clock_count + 13'd1;
                if (clock_count[8:0] == 9'(GEAR_PERIOD - 1) && step_log != 3'd0)
                    step_log <= step_log - 3'd1;
                if (clock_count == 13'(CAL_CLOCKS - 1)) begin
                    cal_done <= 1'b1;
                    enable   <= 1'b0;
                end
            end
        end
    end

    assign chop_b = ~chop;

    // ------------------------------------------------------------------ rounding to 11 bits
    function automatic logic [10:0] rounded(input logic [13:0] acc);
        logic [11:0] sum;
        sum = {1'b0, acc[13:3]} + {11'd0, acc[2]};
        rounded = sum[11] ? 11'd2047 : sum[10:0];
    endfunction

    assign code_phase  = rounded(acc_phase);
    assign code_gain   = rounded(acc_gain);
    assign code_offset = rounded(acc_offset);

    // ------------------------------------------------------------------ DAC selects
    // Even tap, odd tap and fine code of segment k = code[10:6]. The fine code
    // is reversed on odd segments, where the even tap is the upper end.
    function automatic logic [14:0] selects(input logic [10:0] code);
        logic [4:0] segment;
        logic [4:0] even_tap;
        logic [3:0] odd_tap;
        logic [5:0] fine;
        segment  = code[10:6];
        even_tap = 5'(({1'b0, segment} + 6'd1) >> 1);
        odd_tap  = segment[4:1];
        fine     = segment[0] ? ~code[5:0] : code[5:0];
        selects  = {even_tap, odd_tap, fine};
    endfunction

    assign select_phase    = selects(code_phase);
    assign select_gain     = selects(code_gain);
    assign select_offset   = selects(code_offset);
    assign select_b_phase  = ~select_phase;
    assign select_b_gain   = ~select_gain;
    assign select_b_offset = ~select_offset;

endmodule
