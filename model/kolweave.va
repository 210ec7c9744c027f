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
    electrical y_aa, x1_aa, x2_aa;

    // ------------------------------------------------------------------ paths
    // The Q path carries the bench's first-IF error (0.5 dB, 5 degrees) and
    // the stage's own (0.13 dB, 0.52 degree), which puts the zero-image point
    // at phase 1064 and gain 758 as measured at typical.
    parameter real gain_i        = 4.0;
    parameter real gain_q        = 4.0599;
    parameter real q_if_gain_db  = 0.5;
    parameter real q_phase_deg   = 5.52;

    // ------------------------------------------------------------------ delay cells, degrees about mid code
    parameter real d1_slope      = 0.069;
    parameter real d1_square     = 0.0;
    parameter real d1_cube       = -2.86e-8;
    parameter real d2_slope      = 0.069;
    parameter real d2_square     = 0.0;
    parameter real d2_cube       = -2.86e-8;
    parameter real d3_skew       = 0.0;

    // ------------------------------------------------------------------ Q mixer gain trim, dB about mid code
    parameter real gain_slope    = 0.0023;
    parameter real gain_square   = -2.86e-7;
    parameter real gain_cube     = -1.44e-10;

    // ------------------------------------------------------------------ regressors, comparators, antialias
    // Regressor gains and offsets are placeholders that keep the regressor
    // amplitude above three times the offsets until they are characterised.
    parameter real x1_gain_low   = 2.0;
    parameter real x1_gain_high  = -2.0;
    parameter real x2_gain_low   = 2.0;
    parameter real x2_gain_high  = -2.0;
    parameter real mx1_offset    = 1.0e-3;
    parameter real mx2_offset    = -1.0e-3;
    parameter real cmp_e_offset  = 3.5e-3;
    parameter real cmp_x1_offset = -3.5e-3;
    parameter real cmp_x2_offset = 3.5e-3;
    parameter real trim_step     = 21e-6;
    parameter real aa_pole       = 15e6;
    parameter real vdd           = 1.8;

    real phase_from_mid, gain_from_mid, offset_from_mid;
    real phase_1, phase_2, phase_3, gain_db, gain_trim;
    real q_path_re, q_path_im, mix_i, mix_q, x1, x2, x1_gain, x2_gain, tau;
    real path_i_re, path_i_im, path_q_re, path_q_im, desired, image;

    analog begin
        phase_from_mid  = V(code_phase) - 1024;
        gain_from_mid   = V(code_gain) - 1024;
        offset_from_mid = V(code_offset) - 1024;

        // LO delays (D1 with the code, D2 and D3 against it)
        phase_1 = (d1_slope + (d1_square + d1_cube * phase_from_mid) * phase_from_mid) * phase_from_mid;
        phase_2 = -(d2_slope + (d2_square + d2_cube * phase_from_mid) * phase_from_mid) * phase_from_mid;
        phase_3 = phase_2 + d3_skew;

        // Q mixer gain
        gain_db   = (gain_slope + (gain_square + gain_cube * gain_from_mid) * gain_from_mid) * gain_from_mid;
        gain_trim = pow(10, gain_db / 20);

        // Q path error at the first IF
        q_path_re = pow(10, q_if_gain_db / 20)
                  * (V(q_re) * cos(q_phase_deg * `M_PI / 180) - V(q_im) * sin(q_phase_deg * `M_PI / 180));
        q_path_im = pow(10, q_if_gain_db / 20)
                  * (V(q_re) * sin(q_phase_deg * `M_PI / 180) + V(q_im) * cos(q_phase_deg * `M_PI / 180));

        // IF mixers, Re{S_I exp(j phase_1)} and Re{j S_Q exp(j phase_2)}
        mix_i = V(i_re) * cos(phase_1 * `M_PI / 180) - V(i_im) * sin(phase_1 * `M_PI / 180);
        mix_q = -q_path_re * sin(phase_2 * `M_PI / 180) - q_path_im * cos(phase_2 * `M_PI / 180);
        V(y) <+ gain_i * mix_i + gain_trim * gain_q * mix_q;

        // regressor mixers on LO_Q through D3
        x1 = -V(i_re) * sin(phase_3 * `M_PI / 180) - V(i_im) * cos(phase_3 * `M_PI / 180);
        x2 = -q_path_re * sin(phase_3 * `M_PI / 180) - q_path_im * cos(phase_3 * `M_PI / 180);
        if (V(chop) > vdd / 2) begin
            x1_gain = x1_gain_high;
            x2_gain = x2_gain_high;
        end else begin
            x1_gain = x1_gain_low;
            x2_gain = x2_gain_low;
        end

        // antialias poles
        tau = 1 / (2 * `M_PI * aa_pole);
        I(y_aa)  <+ V(y_aa) - V(y);
        I(y_aa)  <+ ddt(tau * V(y_aa));
        I(x1_aa) <+ V(x1_aa) - (x1_gain * x1 + mx1_offset);
        I(x1_aa) <+ ddt(tau * V(x1_aa));
        I(x2_aa) <+ V(x2_aa) - (x2_gain * x2 + mx2_offset);
        I(x2_aa) <+ ddt(tau * V(x2_aa));

        // comparator inputs
        V(e)  <+ V(y_aa) + cmp_e_offset + trim_step * offset_from_mid;
        V(r1) <+ V(x1_aa) + cmp_x1_offset;
        V(r2) <+ V(x2_aa) + cmp_x2_offset;

        // IRR of the two-path sum, desired |A_I + A_Q| over image |A_I - A_Q|
        path_i_re = gain_i * cos(phase_1 * `M_PI / 180);
        path_i_im = gain_i * sin(phase_1 * `M_PI / 180);
        path_q_re = gain_trim * gain_q * pow(10, q_if_gain_db / 20) * cos((q_phase_deg + phase_2) * `M_PI / 180);
        path_q_im = gain_trim * gain_q * pow(10, q_if_gain_db / 20) * sin((q_phase_deg + phase_2) * `M_PI / 180);
        desired = pow(path_i_re + path_q_re, 2) + pow(path_i_im + path_q_im, 2);
        image   = pow(path_i_re - path_q_re, 2) + pow(path_i_im - path_q_im, 2);
        V(irr) <+ 10 * log(desired / (image + 1e-30 * desired));
    end
endmodule
