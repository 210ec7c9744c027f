// ----------------------------------------------------------------------------
// lms_tb.sv
// Self-checking testbench of the SS-LMS engine
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module lms_tb;

    localparam real PI = 3.14159265358979;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        calibrate = 1'b0;
    logic        preset = 1'b0;
    logic [10:0] preset_phase = 11'd1024, preset_gain = 11'd1024, preset_offset = 11'd1024;
    logic        sign_error = 1'b0, sign_x1 = 1'b0, sign_x2 = 1'b0;
    wire         chop, chop_b, enable, settle, cal_done;
    wire  [10:0] code_phase, code_gain, code_offset;
    wire  [14:0] select_phase, select_b_phase, select_gain, select_b_gain;
    wire  [14:0] select_offset, select_b_offset;

    // The plant below has dy/dcode > 0 on every coefficient, so phase and gain
    // must step down when the error and the regressor agree, and the offset
    // must step up when the error is low.
    sslms_engine #(.PHASE_POLARITY(-1), .GAIN_POLARITY(-1), .OFFSET_POLARITY(1)) dut (.*);

    always #100 clk = ~clk;

    wire [127:0] outputs_after_reset = {chop, chop_b, enable, settle, cal_done, code_phase, code_gain,
        code_offset, select_phase, select_b_phase, select_gain, select_b_gain, select_offset,
        select_b_offset};

    integer failures = 0;
    integer unknown_outputs = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // ------------------------------------------------------------------ plant model
    // The comparators see y = kp (code_phase - target_phase) x1 + kg (code_gain
    // - target_gain) x2 + ko (code_offset - target_offset) + comparator offset,
    // with x1 and x2 the pilot residual regressors in quadrature, sampled at
    // 6.1 MHz / 5 MHz. The regressor comparators see x times the chop sign plus
    // their own offset, so the chop must be undone for convergence. The chop
    // reaches the regressors one clock after the engine sets it.
    real target_phase, target_gain, target_offset;
    real offset_x1, offset_x2, offset_error;
    bit  model_chop = 1;
    bit  constant_signs = 0;
    bit  constant_agree = 0;
    integer sample_index = 0;

    always @(posedge clk) begin
        real angle, x1, x2, y, chop_sign;
        chop_sign = (model_chop && chop) ? -1.0 : 1.0;
        angle = 2.0 * PI * 6.1 / 5.0 * sample_index + 0.3;
        x1 = $cos(angle);
        x2 = $sin(angle);
        y  = 0.01 * ($itor(code_phase) - target_phase) * x1
           + 0.01 * ($itor(code_gain) - target_gain) * x2
           + 0.01 * ($itor(code_offset) - target_offset) + offset_error;
        sample_index++;
        if (constant_signs) begin
            sign_error <= #2 1'b1;
            sign_x1    <= #2 chop ^ constant_agree;
            sign_x2    <= #2 chop ^ constant_agree;
        end else begin
            sign_error <= #2 (y > 0.0);
            sign_x1    <= #2 (chop_sign * x1 + offset_x1 > 0.0);
            sign_x2    <= #2 (chop_sign * x2 + offset_x2 > 0.0);
        end
    end

    // ------------------------------------------------------------------ reference functions
    function automatic logic [14:0] expected_selects(input logic [10:0] code);
        integer segment, fine;
        segment = code / 64;
        fine = code % 64;
        if (segment % 2 == 1)
            fine = 63 - fine;
        return {5'((segment + 1) / 2), 4'(segment / 2), 6'(fine)};
    endfunction

    function automatic logic [10:0] expected_code(input logic [13:0] acc);
        integer value;
        value = (acc + 4) / 8;
        return (value > 2047) ? 11'd2047 : 11'(value);
    endfunction

    task automatic do_reset();
        reset_n = 1'b0;
        calibrate = 1'b0;
        preset = 1'b0;
        #250;
        reset_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic do_preset(input logic [10:0] phase, gain, offset);
        @(negedge clk);
        preset_phase = phase;
        preset_gain = gain;
        preset_offset = offset;
        preset = 1'b1;
        @(negedge clk);
        preset = 1'b0;
    endtask

    task automatic run_calibration(input integer clocks);
        calibrate = 1'b1;
        repeat (clocks) @(negedge clk);
    endtask

    // every clock: codes follow the accumulators and selects follow the codes
    always @(negedge clk) if (reset_n) begin
        if (code_phase !== expected_code(dut.acc_phase)
            || code_gain !== expected_code(dut.acc_gain)
            || code_offset !== expected_code(dut.acc_offset)) begin
            failures++;
            $display("FAIL: rounding at %0t", $time);
        end
        if (select_phase !== expected_selects(code_phase)
            || select_b_phase !== ~expected_selects(code_phase)
            || select_gain !== expected_selects(code_gain)
            || select_offset !== expected_selects(code_offset)
            || select_b_offset !== ~select_offset) begin
            failures++;
            $display("FAIL: selects at %0t", $time);
        end
    end

    // no wrap: an accumulator never jumps by more than one step
    logic [13:0] last_phase, last_gain;
    always @(negedge clk) begin
        if (reset_n && !preset && dut.enable) begin
            if ((dut.acc_phase > last_phase + 64) || (last_phase > dut.acc_phase + 64)
                || (dut.acc_gain > last_gain + 64) || (last_gain > dut.acc_gain + 64)) begin
                failures++;
                $display("FAIL: accumulator jumped at %0t", $time);
            end
        end
        last_phase = dut.acc_phase;
        last_gain = dut.acc_gain;
    end

    task automatic converge(input real phase, gain, offset, input logic [10:0] start_phase,
                            start_gain, start_offset, output bit met);
        do_reset();
        target_phase = phase;
        target_gain = gain;
        target_offset = offset;
        do_preset(start_phase, start_gain, start_offset);
        run_calibration(6100);
        met = cal_done === 1'b1 && enable === 1'b0
           && $abs($itor(code_phase) - phase) <= 4.0
           && $abs($itor(code_gain) - gain) <= 4.0
           && $abs($itor(code_offset) - offset) <= 4.0;
        $display("%s codes %0d %0d %0d for %0.1f %0.1f %0.1f", met ? "met" : "missed",
                 code_phase, code_gain, code_offset, phase, gain, offset);
    endtask

    initial begin
        integer count_start, count_end, steps;
        bit met;
        integer rise_at;

        offset_x1 = 0.3;
        offset_x2 = -0.25;
        offset_error = 0.0;

        // ---------------------------------------------------------------- reset test
        #1 reset_n = 1'b0;
        #250;
        // reduction xor is x exactly when some bit is x or z
        unknown_outputs = 0;
        foreach (outputs_after_reset[bit_index])
            if ((^outputs_after_reset[bit_index]) === 1'bx)
                unknown_outputs++;
        if (unknown_outputs != 0)
            $display("unknown after reset: %b", outputs_after_reset);
        check(code_phase === 11'd1024 && code_gain === 11'd1024 && code_offset === 11'd1024,
              "reset to mid codes");
        check(enable === 1'b0 && cal_done === 1'b0 && chop === 1'b0 && chop_b === 1'b1
              && settle === 1'b1, "reset state of chop, enable, settle and cal_done");

        // ---------------------------------------------------------------- convergence from both sides
        converge(1400.3, 700.6, 1100.2, 11'd1024, 11'd1024, 11'd1024, met);
        check(met, "converges from below phase, above gain, below offset");
        converge(500.7, 1600.4, 900.5, 11'd1024, 11'd1024, 11'd1024, met);
        check(met, "converges from above phase, below gain, above offset");
        converge(1030.0, 1010.0, 1020.0, 11'd1800, 11'd200, 11'd300, met);
        check(met, "converges from the ends");

        // ---------------------------------------------------------------- saturation at both ends
        for (int agree = 0; agree < 2; agree++) begin
            integer left_rail;
            logic [13:0] rail;
            left_rail = 0;
            rail = agree ? 14'd0 : 14'd16383;
            do_reset();
            constant_signs = 1;
            constant_agree = agree;
            calibrate = 1'b1;
            repeat (200) @(negedge clk);
            repeat (200) begin
                @(negedge clk);
                if (dut.acc_phase !== rail || dut.acc_gain !== rail) left_rail++;
            end
            check(left_rail == 0 && code_phase === (agree ? 11'd0 : 11'd2047),
                  $sformatf("saturates and stays at %0d (left it %0d times)", rail, left_rail));
            constant_signs = 0;
        end

        // ---------------------------------------------------------------- chop undo
        // Without the regressor inversion in the model the undo itself flips
        // the product every window, so the codes cannot reach a far target.
        model_chop = 0;
        converge(1400.3, 700.6, 1024.0, 11'd1024, 11'd1024, 11'd1024, met);
        check(!met, "a plant without the inversion must not converge");
        model_chop = 1;

        // a constant error and a regressor that follows the chop move one way,
        // holding once after every toggle
        do_reset();
        constant_signs = 1;
        constant_agree = 1;
        calibrate = 1'b1;
        // enable, the three settle edges, then the first usable decision
        repeat (7) @(negedge clk);
        begin
            integer moves_up, moves_down, holds, toggles;
            logic [13:0] previous;
            logic previous_chop;
            moves_up = 0;
            moves_down = 0;
            holds = 0;
            toggles = 0;
            previous = dut.acc_phase;
            previous_chop = chop;
            repeat (64) begin
                @(negedge clk);
                if (dut.acc_phase > previous) moves_up++;
                else if (dut.acc_phase < previous) moves_down++;
                else holds++;
                if (chop != previous_chop) toggles++;
                previous = dut.acc_phase;
                previous_chop = chop;
            end
            check(moves_up == 0 && moves_down == 64 - toggles && holds == toggles,
                  $sformatf("chop undo: %0d down, %0d up, %0d held, %0d toggles",
                            moves_down, moves_up, holds, toggles));
        end
        constant_signs = 0;

        // ---------------------------------------------------------------- gear schedule
        do_reset();
        calibrate = 1'b1;
        @(negedge clk);
        check(dut.step_log == 3'd6, "first step 64");
        repeat (512) @(negedge clk);
        check(dut.step_log == 3'd5, "step 32 after 512 clocks");
        repeat (512 * 5) @(negedge clk);
        check(dut.step_log == 3'd0, "step 1 after 3072 clocks");
        repeat (600) @(negedge clk);
        check(dut.step_log == 3'd0, "step stays at 1");

        // ---------------------------------------------------------------- preset
        do_reset();
        do_preset(11'd1234, 11'd56, 11'd2047);
        check(code_phase === 11'd1234 && code_gain === 11'd56 && code_offset === 11'd2047, "preset");

        // ---------------------------------------------------------------- rounding at step 1
        do_reset();
        do_preset(11'd1000, 11'd1000, 11'd1000);
        force dut.step_log = 3'd0;
        constant_signs = 1;
        constant_agree = 0;
        calibrate = 1'b1;
        rise_at = -1;
        for (int clock = 0; clock < 16; clock++) begin
            @(negedge clk);
            if (rise_at < 0 && code_phase == 11'd1001)
                rise_at = dut.acc_phase - 8000;
        end
        check(rise_at == 4, $sformatf("code rounds up at acc + 4 (seen at +%0d)", rise_at));
        release dut.step_log;
        constant_signs = 0;

        // ---------------------------------------------------------------- enable and hold
        do_reset();
        do_preset(11'd800, 11'd900, 11'd1000);
        repeat (20) @(negedge clk);
        check(enable === 1'b0 && code_phase === 11'd800, "calibrate low holds codes");
        run_calibration(5);
        check(enable === 1'b1, "enable with calibrate");
        calibrate = 1'b0;
        @(negedge clk);
        @(negedge clk);
        check(enable === 1'b0, "enable falls with calibrate");

        // ---------------------------------------------------------------- antialias settle
        // settle falls three edges after the edge that raises enable, the
        // accumulators hold until the edge after the first decision taken
        // with the coupling released, and settle rises again with enable low
        do_reset();
        constant_signs = 1;
        constant_agree = 1;
        calibrate = 1'b1;
        @(negedge clk);
        check(enable === 1'b1 && settle === 1'b1, "settle held as enable rises");
        repeat (2) @(negedge clk);
        check(settle === 1'b1, "settle held two edges after enable");
        @(negedge clk);
        check(settle === 1'b0, "settle falls at the third edge after enable");
        check(dut.acc_phase === 14'd8192 && dut.acc_gain === 14'd8192, "no update while settling");
        repeat (2) @(negedge clk);
        check(dut.acc_phase === 14'd8192, "no update from a decision taken at the release");
        repeat (2) @(negedge clk);
        check(dut.acc_phase !== 14'd8192, "updates once the coupling is released");
        calibrate = 1'b0;
        repeat (2) @(negedge clk);
        check(enable === 1'b0 && settle === 1'b1, "settle rises with enable low");
        constant_signs = 0;

        // ---------------------------------------------------------------- unknown signs
        do_reset();
        calibrate = 1'b1;
        repeat (4) @(negedge clk);
        force sign_error = 1'bx;
        force sign_x1 = 1'bx;
        force sign_x2 = 1'bx;
        repeat (8) @(negedge clk);
        check((^{dut.acc_phase, dut.acc_gain, dut.acc_offset}) !== 1'bx, $sformatf("unknown sign kept out (%b %b %b)", dut.acc_phase, dut.acc_gain, dut.acc_offset));
        release sign_error;
        release sign_x1;
        release sign_x2;

        // ---------------------------------------------------------------- selects of every code
        for (int code = 0; code < 2048; code++) begin
            logic [14:0] value;
            value = dut.selects(11'(code));
            if (value !== expected_selects(11'(code))) begin
                failures++;
                $display("FAIL: selects of code %0d", code);
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
