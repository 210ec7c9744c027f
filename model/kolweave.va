// ----------------------------------------------------------------------------
// kolweave.va
// Second-IF stage at baseband, behavioural
// ----------------------------------------------------------------------------
// Every signal is the real second-IF waveform that the envelopes give with
// LO2 removed. An envelope S stands for Re{S exp(j w_LO2 t)} at the first IF,
// a phase is an LO delay in degrees, and LO_Q lags LO_I by 90 degrees. A
// negative-sequence (image) tone then has S_Q = +j S_I, and a
// positive-sequence (desired) tone S_Q = -j S_I.

`include "constants.vams"
`include "disciplines.vams"

module kolweave(i_re, i_im, q_re, q_im, code_phase, code_gain, code_offset, chop,
                y, e, r1, r2, irr);
    input i_re, i_im, q_re, q_im, code_phase, code_gain, code_offset, chop;
    output y, e, r1, r2, irr;
    electrical i_re, i_im, q_re, q_im, code_phase, code_gain, code_offset, chop;
    electrical y, e, r1, r2, irr;

    // ------------------------------------------------------------------ I path and antialias
    // gain_i is the I path's gain from the first-IF envelope to bb, and
    // aa_re + j aa_im the response from bb to CMP_E's input, both at the pilot.
    // The comparators sample at 5 MHz long after the filters settle, so the
    // model keeps their responses at the pilot and no dynamics.
    parameter real gain_i           = 4.0;
    parameter real aa_re            = 0.80;
    parameter real aa_im            = -0.35;

    // ------------------------------------------------------------------ Q path against I path
    // rho = A_Q / A_I, the Q path's complex gain over the I path's, first-IF
    // error included, is 1 at the zero-image point. Its angle and its size in
    // dB are quadratic in the codes about the anchor codes where it was read.
    parameter real anchor_phase     = 1024;
    parameter real anchor_gain      = 1024;
    parameter real q_phase_deg      = 5.52;
    parameter real q_gain_db        = 0.63;
    parameter real phase_slope      = -0.138;
    parameter real phase_gain_slope = 0.0;
    parameter real phase_curve      = 0.0;
    parameter real gain_slope       = 0.0023;
    parameter real gain_phase_slope = 0.0;
    parameter real gain_curve       = 0.0;

    // ------------------------------------------------------------------ first-IF error of the bench
    // The Q input's error belongs to the bench's stimulus, not to the stage,
    // so it stays a constant and no characterisation reads it.
    parameter real q_if_phase_deg   = 5.0;
    parameter real q_if_gain_db     = 0.5;

    // ------------------------------------------------------------------ regressors
    // MX1 gives Re{k1 S_I exp(j phase_3)} and MX2 Re{k2 S_Q' exp(j phase_3)},
    // where S_Q' carries the first-IF error alone and k is complex, one for
    // each chop state, from the envelope to the comparator's input through
    // the mixer, its load and the antialias cell. The gains are read with D3
    // at mid code, so they carry D3's own phase.
    parameter real x1_low_re        = 0.0;
    parameter real x1_low_im        = 2.0;
    parameter real x1_high_re       = 0.0;
    parameter real x1_high_im       = -2.0;
    parameter real x2_low_re        = 0.0;
    parameter real x2_low_im        = 2.0;
    parameter real x2_high_re       = 0.0;
    parameter real x2_high_im       = -2.0;

    // A mixer's static offset is blocked by the antialias coupling (1 us), so
    // it is left out. The part that moves with the chop passes at each toggle
    // and is held here without its decay, which overstates it.
    parameter real mx1_chop_dc      = 0.0;
    parameter real mx2_chop_dc      = 0.0;

    // ------------------------------------------------------------------ comparators and alias
    // A comparator decides high when its input plus its offset is above zero.
    // alias_ratio is the pilot's aliased sum product at CMP_E's input over
    // the I path's output at bb.
    parameter real cmp_e_offset     = 0.0;
    parameter real cmp_x1_offset    = 0.0;
    parameter real cmp_x2_offset    = 0.0;
    parameter real trim_step        = 21e-6;
    parameter real alias_ratio      = 0.0;
    parameter real vdd              = 1.8;

    real phase_moved, gain_moved, offset_moved, path_phase, path_db, magnitude_q;
    real phase_1, phase_2, phase_3, radians, chop_sign;
    real mix_i, mix_q, sum_re, sum_im, if_q_re, if_q_im, x1, x2, k1_re, k1_im, k2_re, k2_im;
    real rho_re, rho_im, desired, image;

    analog begin
        radians      = `M_PI / 180;
        phase_moved  = V(code_phase) - anchor_phase;
        gain_moved   = V(code_gain) - anchor_gain;
        offset_moved = V(code_offset) - 1024;

        // rho at the codes
        path_phase  = q_phase_deg + phase_slope * phase_moved + phase_gain_slope * gain_moved
                    + phase_curve * phase_moved * phase_moved;
        path_db     = q_gain_db + gain_slope * gain_moved + gain_phase_slope * phase_moved
                    + gain_curve * gain_moved * gain_moved;
        magnitude_q = pow(10, path_db / 20);

        // LO delays, D1 and D2 in opposite senses
        phase_1 = -0.5 * (path_phase - q_phase_deg);
        phase_2 = phase_1 + path_phase;
        phase_3 = phase_1 + path_phase - q_phase_deg;

        // IF mixers, Z = S_I exp(j phase_1) + |rho| j S_Q exp(j phase_2)
        mix_i  = V(i_re) * cos(phase_1 * radians) - V(i_im) * sin(phase_1 * radians);
        mix_q  = -V(q_re) * sin(phase_2 * radians) - V(q_im) * cos(phase_2 * radians);
        sum_re = mix_i + magnitude_q * mix_q;
        sum_im = V(i_re) * sin(phase_1 * radians) + V(i_im) * cos(phase_1 * radians)
               + magnitude_q * (V(q_re) * cos(phase_2 * radians) - V(q_im) * sin(phase_2 * radians));
        V(y) <+ gain_i * sum_re;

        // regressor mixers on LO_Q through D3
        if_q_re = pow(10, q_if_gain_db / 20)
                * (V(q_re) * cos(q_if_phase_deg * radians) - V(q_im) * sin(q_if_phase_deg * radians));
        if_q_im = pow(10, q_if_gain_db / 20)
                * (V(q_re) * sin(q_if_phase_deg * radians) + V(q_im) * cos(q_if_phase_deg * radians));
        if (V(chop) > vdd / 2) begin
            chop_sign = 1;
            k1_re     = x1_high_re;
            k1_im     = x1_high_im;
            k2_re     = x2_high_re;
            k2_im     = x2_high_im;
        end else begin
            chop_sign = -1;
            k1_re     = x1_low_re;
            k1_im     = x1_low_im;
            k2_re     = x2_low_re;
            k2_im     = x2_low_im;
        end
        x1 = k1_re * (V(i_re) * cos(phase_3 * radians) - V(i_im) * sin(phase_3 * radians))
           - k1_im * (V(i_re) * sin(phase_3 * radians) + V(i_im) * cos(phase_3 * radians));
        x2 = k2_re * (if_q_re * cos(phase_3 * radians) - if_q_im * sin(phase_3 * radians))
           - k2_im * (if_q_re * sin(phase_3 * radians) + if_q_im * cos(phase_3 * radians));

        // comparator inputs, the aliased sum product on the error
        // Re{H Z} is the antialias output only for an envelope that rotates
        // forward, as the pilot's does. A backward tone would need H's conjugate.
        V(e)  <+ gain_i * (aa_re * sum_re - aa_im * sum_im) + alias_ratio * gain_i * mix_i
               + cmp_e_offset + trim_step * offset_moved;
        V(r1) <+ x1 + chop_sign * mx1_chop_dc + cmp_x1_offset;
        V(r2) <+ x2 + chop_sign * mx2_chop_dc + cmp_x2_offset;

        // IRR of the two-path sum, desired |1 + rho| over image |1 - rho|
        rho_re  = magnitude_q * cos(path_phase * radians);
        rho_im  = magnitude_q * sin(path_phase * radians);
        desired = pow(1 + rho_re, 2) + pow(rho_im, 2);
        image   = pow(1 - rho_re, 2) + pow(rho_im, 2);
        V(irr) <+ 10 * log(desired / (image + 1e-30 * desired));
    end
endmodule
