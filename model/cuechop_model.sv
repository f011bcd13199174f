// Real-number model of the cuechop chopper channel.
`timescale 1ns/1ps

module cuechop_model #(
    parameter real STEP_NS = 10.0,         // fixed step of every difference equation
    parameter real F0_A_HZ = 190.50e3,     // section A, at code CODE_A
    parameter real Q_A = 1.0008,
    parameter real GAIN_A = 10.111,
    parameter real F0_B_HZ = 190.58e3,     // section B, at code CODE_B
    parameter real Q_B = 0.98315,
    parameter real GAIN_B = 9.2466,
    parameter real FC_LPF_HZ = 5.937e3,      // Sallen-Key low-pass
    parameter real Q_LPF = 0.5136,
    parameter real GAIN_LPF = 0.99998,
    parameter real GAIN_FRONT = 0.99973,      // detector and modulator into section A's gates
    parameter real FC_FRONT_HZ = 7.035e6,
    parameter real F_CHOP_HZ = 200.0e3,
    parameter real SWING_A_V = 1.0,        // differential peak where each section clips, a hand estimate at tt
    parameter real SWING_B_V = 1.2,
    parameter int  CODE_A = 16,            // trim codes of the block runs
    parameter int  CODE_B = 16,
    parameter real DC_REL = 0.0215,        // one bank step over the fixed capacitance
    parameter real HALF_STEP = 0.009       // comparator target below the clock
) (
    input  real        vin,
    input  logic       clk,
    input  logic       en,
    input  logic       lpf_rst,
    input  logic       range,
    input  logic [4:0] trim_a,
    input  logic [4:0] trim_b,
    input  logic       cal_en,
    input  logic       cal_pol,
    input  logic       cal_clr,
    input  logic       cal_store,
    input  logic       cal_strobe,
    output real        vout,
    output logic       dout_a,
    output logic       dout_b
);

    localparam real PI = 3.141592653589793;

    // PARAMETERS, OVERRIDDEN BY PLUSARGS
    real f0_a_hz = F0_A_HZ, q_a = Q_A, gain_a = GAIN_A;
    real f0_b_hz = F0_B_HZ, q_b = Q_B, gain_b = GAIN_B;
    real fc_lpf_hz = FC_LPF_HZ, q_lpf = Q_LPF, gain_lpf = GAIN_LPF;
    real gain_front = GAIN_FRONT, fc_front_hz = FC_FRONT_HZ;
    real swing_a_v = SWING_A_V, swing_b_v = SWING_B_V;
    real step_ns = STEP_NS;
    int  code_a = CODE_A, code_b = CODE_B;
    real dc_rel = DC_REL, half_step = HALF_STEP;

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
        void'($value$plusargs("code_a=%d", code_a));
        void'($value$plusargs("code_b=%d", code_b));
        void'($value$plusargs("dc_rel=%f", dc_rel));
        void'($value$plusargs("half_step=%f", half_step));
        $display("%m: f0_a_hz %.6g at code %0d, f0_b_hz %.6g at code %0d", f0_a_hz, code_a, f0_b_hz, code_b);
        tune_a();
        tune_b();
        low_pass(fc_lpf_hz, q_lpf, gain_lpf, l_b0, l_a1, l_a2);
        pole(fc_front_hz, f_b0, f_a1);
    end

    // TRIM BANKS
    // A code adds code * DC to C0, so f0 scales as (C0 + CODE_X DC) / (C0 + code DC)
    // from the figure measured at CODE_X. An unknown code gives NaN.
    real f0_a, f0_b;        // at the codes applied

    function automatic real centre(input real f0_measured, input int code_measured, input logic [4:0] code);
        if ((^code) === 1'bx)
            return 0.0 / 0.0;
        return f0_measured * (1.0 + code_measured * dc_rel) / (1.0 + code * dc_rel);
    endfunction

    task automatic tune_a();
        f0_a = centre(f0_a_hz, code_a, trim_a);
        band_pass(f0_a, q_a, gain_a, a_b0, a_a1, a_a2);
    endtask

    task automatic tune_b();
        f0_b = centre(f0_b_hz, code_b, trim_b);
        band_pass(f0_b, q_b, gain_b, b_b0, b_a1, b_a2);
    endtask

    // A change at time zero may come before the plusargs are read, and the
    // initial block tunes again after them.
    always @(trim_a) tune_a();
    always @(trim_b) tune_b();

    // COMPARATORS
    // The clock period is measured on every rising edge. Each comparator
    // decides on the rising strobe and holds its answer while the strobe is
    // high. At any other time, or before a whole period was measured, dout is
    // unknown, so a read outside the strobe shows.
    real last_rise_ns = -1.0, f_clk_hz = 0.0;

    always @(posedge clk) begin
        if (last_rise_ns >= 0.0)
            f_clk_hz = 1e9 / ($realtime - last_rise_ns);
        last_rise_ns = $realtime;
    end

    always @(posedge cal_strobe, negedge cal_strobe) begin
        if (cal_strobe === 1'b1 && f_clk_hz > 0.0) begin
            dout_a = f0_a > f_clk_hz * (1.0 - half_step);
            dout_b = f0_b > f_clk_hz * (1.0 - half_step);
        end else begin
            dout_a = 1'bx;
            dout_b = 1'bx;
        end
    end

    initial begin
        dout_a = 1'bx;
        dout_b = 1'bx;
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
            // lpf_rst holds both capacitors of each side at vcm, and so
            // does the search.
            if (lpf_rst || cal_en) begin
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
