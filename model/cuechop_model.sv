// Real-number model of the cuechop chopper channel.
`timescale 1ns/1ps

module cuechop_model #(
    parameter real STEP_NS = 10.0,         // fixed step of every difference equation
    parameter real F0_A_HZ = 190.50e3,     // section A
    parameter real Q_A = 1.0008,
    parameter real GAIN_A = 10.111,
    parameter real F0_B_HZ = 190.58e3,     // section B
    parameter real Q_B = 0.98315,
    parameter real GAIN_B = 9.2466,
    parameter real FC_LPF_HZ = 5.937e3,      // Sallen-Key low-pass
    parameter real Q_LPF = 0.5136,
    parameter real GAIN_LPF = 0.99998,
    parameter real GAIN_FRONT = 0.99973,      // detector and modulator into section A's gates
    parameter real FC_FRONT_HZ = 7.035e6,
    parameter real F_CHOP_HZ = 200.0e3,
    parameter real SWING_A_V = 1.0,        // differential peak where each section clips, a hand estimate at tt
    parameter real SWING_B_V = 1.2
) (
    input  real  vin,
    input  logic clk,
    input  logic en,
    input  logic lpf_rst,
    input  logic range,
    output real  vout
);

    localparam real PI = 3.141592653589793;

    // PARAMETERS, OVERRIDDEN BY PLUSARGS
    real f0_a_hz = F0_A_HZ, q_a = Q_A, gain_a = GAIN_A;
    real f0_b_hz = F0_B_HZ, q_b = Q_B, gain_b = GAIN_B;
    real fc_lpf_hz = FC_LPF_HZ, q_lpf = Q_LPF, gain_lpf = GAIN_LPF;
    real gain_front = GAIN_FRONT, fc_front_hz = FC_FRONT_HZ;
    real swing_a_v = SWING_A_V, swing_b_v = SWING_B_V;
    real step_ns = STEP_NS;

    // COEFFICIENTS
    // Each second-order block is y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2]
    // - a1 y[n-1] - a2 y[n-2], from the bilinear transform prewarped at its
    // own centre or corner.
    real a_b0, a_a1, a_a2;
    real b_b0, b_a1, b_a2;
    real l_b0, l_a1, l_a2;
    real f_b0, f_a1;

    // Band-pass K (w0/Q) s / (s^2 + (w0/Q) s + w0^2): b1 = 0, b2 = -b0.
    task automatic band_pass(input real f0, input real q, input real k, output real b0, output real a1,
                             output real a2);
        real w0, c, norm;
        w0 = 2.0 * PI * f0;
        c = w0 / $tan(w0 * step_ns * 0.5e-9);
        norm = c * c + c * w0 / q + w0 * w0;
        b0 = k * c * w0 / q / norm;
        a1 = 2.0 * (w0 * w0 - c * c) / norm;
        a2 = (c * c - c * w0 / q + w0 * w0) / norm;
    endtask

    // Low-pass G w^2 / (s^2 + (w/Q) s + w^2): b1 = 2 b0, b2 = b0.
    task automatic low_pass(input real fc, input real q, input real g, output real b0, output real a1,
                            output real a2);
        real w, c, norm;
        w = 2.0 * PI * fc;
        c = w / $tan(w * step_ns * 0.5e-9);
        norm = c * c + c * w / q + w * w;
        b0 = g * w * w / norm;
        a1 = 2.0 * (w * w - c * c) / norm;
        a2 = (c * c - c * w / q + w * w) / norm;
    endtask

    // First-order front end w / (s + w): y = b0 (x + x1) - a1 y1. It is
    // prewarped at the chopping frequency, because its corner may lie far
    // above the step's Nyquist frequency.
    task automatic pole(input real fc, output real b0, output real a1);
        real w, c;
        w = 2.0 * PI * fc;
        c = 2.0 * PI * F_CHOP_HZ / $tan(PI * F_CHOP_HZ * step_ns * 1e-9);
        b0 = w / (c + w);
        a1 = (w - c) / (c + w);
    endtask

    function automatic real clip(input real x, input real limit);
        clip = x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    initial begin
        void'($value$plusargs("f0_a_hz=%f", f0_a_hz));
        void'($value$plusargs("q_a=%f", q_a));
        void'($value$plusargs("gain_a=%f", gain_a));
        void'($value$plusargs("f0_b_hz=%f", f0_b_hz));
        void'($value$plusargs("q_b=%f", q_b));
        void'($value$plusargs("gain_b=%f", gain_b));
        void'($value$plusargs("fc_lpf_hz=%f", fc_lpf_hz));
        void'($value$plusargs("q_lpf=%f", q_lpf));
        void'($value$plusargs("gain_lpf=%f", gain_lpf));
        void'($value$plusargs("gain_front=%f", gain_front));
        void'($value$plusargs("fc_front_hz=%f", fc_front_hz));
        void'($value$plusargs("swing_a_v=%f", swing_a_v));
        void'($value$plusargs("swing_b_v=%f", swing_b_v));
        void'($value$plusargs("step_ns=%f", step_ns));
        band_pass(f0_a_hz, q_a, gain_a, a_b0, a_a1, a_a2);
        band_pass(f0_b_hz, q_b, gain_b, b_b0, b_a1, b_a2);
        low_pass(fc_lpf_hz, q_lpf, gain_lpf, l_b0, l_a1, l_a2);
        pole(fc_front_hz, f_b0, f_a1);
    end

    // STEP CLOCK
    // Its edges fall half a step away from a clock edge on the step grid, so
    // the chopper phase is never sampled in a race.
    logic tick = 1'b0;
    initial begin
        #(step_ns * 0.5);
        forever #(step_ns * 0.5) tick = ~tick;
    end

    // STATES
    real front1, front_x1;                 // modulator output into section A
    real sec_a1, sec_a2, in_a1, in_a2;
    real sec_b1, sec_b2, in_b1, in_b2;
    real lpf1, lpf2, in_l1, in_l2;

    real chop;
    real modulated, front, sec_a, sec_b, selected, demodulated, lpf;

    always @* chop = clk ? 1.0 : -1.0;

    always @(posedge tick or negedge en) begin
        if (!en) begin
            front1 <= 0.0; front_x1 <= 0.0;
            sec_a1 <= 0.0; sec_a2 <= 0.0; in_a1 <= 0.0; in_a2 <= 0.0;
            sec_b1 <= 0.0; sec_b2 <= 0.0; in_b1 <= 0.0; in_b2 <= 0.0;
            lpf1 <= 0.0; lpf2 <= 0.0; in_l1 <= 0.0; in_l2 <= 0.0;
        end else begin
            // MODULATOR AND FRONT END
            modulated = gain_front * vin * chop;
            front = f_b0 * (modulated + front_x1) - f_a1 * front1;
            front_x1 <= modulated; front1 <= front;

            // SECTION A
            sec_a = clip(a_b0 * (front - in_a2) - a_a1 * sec_a1 - a_a2 * sec_a2, swing_a_v);
            in_a2 <= in_a1; in_a1 <= front;
            sec_a2 <= sec_a1; sec_a1 <= sec_a;

            // SECTION B
            sec_b = clip(b_b0 * (sec_a - in_b2) - b_a1 * sec_b1 - b_a2 * sec_b2, swing_b_v);
            in_b2 <= in_b1; in_b1 <= sec_a;
            sec_b2 <= sec_b1; sec_b1 <= sec_b;

            // RANGE AND DEMODULATOR
            selected = range ? sec_b : sec_a;
            demodulated = selected * chop;

            // LOW-PASS
            // lpf_rst holds both capacitors of each side at vcm.
            if (lpf_rst) begin
                lpf1 <= 0.0; lpf2 <= 0.0; in_l1 <= 0.0; in_l2 <= 0.0;
            end else begin
                lpf = l_b0 * (demodulated + 2.0 * in_l1 + in_l2) - l_a1 * lpf1 - l_a2 * lpf2;
                in_l2 <= in_l1; in_l1 <= demodulated;
                lpf2 <= lpf1; lpf1 <= lpf;
            end
        end
    end

    assign vout = (en && !lpf_rst) ? lpf1 : 0.0;

endmodule
