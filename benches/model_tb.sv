// Channel model at one detector level, optionally with a tone on the input.
`timescale 1ns/1ps

module model_tb;

    real  vin_v = 1.0e-3;     // detector level
    real  tone_v = 0.0;       // interferer amplitude, peak
    real  tone_hz = 1.0e5;
    int   range_high = 1;
    real  settle_us = 1000.0; // from the low-pass's release to the window
    real  window_us = 100.0;

    real  vin, vout;
    logic clk = 1'b0, en = 1'b0, lpf_rst = 1'b1, range;
    logic dout_a, dout_b;

    // The sections run at the codes of the block runs, with no search.
    cuechop_model dut (
        .vin(vin), .clk(clk), .en(en), .lpf_rst(lpf_rst), .range(range),
        .trim_a(5'(dut.code_a)), .trim_b(5'(dut.code_b)),
        .cal_en(1'b0), .cal_pol(1'b0), .cal_clr(1'b0), .cal_store(1'b0), .cal_strobe(1'b0),
        .vout(vout), .dout_a(dout_a), .dout_b(dout_b)
    );

    // 200 kHz CHOPPER CLOCK
    always #2500 clk = ~clk;

    // DETECTOR
    // The input is updated every nanosecond, finer than the model's step.
    localparam real PI = 3.141592653589793;
    always begin
        vin = vin_v + tone_v * $sin(2.0 * PI * tone_hz * $realtime * 1e-9);
        #1;
    end

    real sum, sum_squares, low, high;
    int  count;

    initial begin
        void'($value$plusargs("vin_v=%f", vin_v));
        void'($value$plusargs("tone_v=%f", tone_v));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("range_high=%d", range_high));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("window_us=%f", window_us));
        range = range_high != 0;

        // WAKE-UP
        // Enable, then eight chopper cycles of low-pass reset.
        #1000 en = 1'b1;
        #40000 lpf_rst = 1'b0;
        #(settle_us * 1000.0);

        // OUTPUT OVER THE WINDOW
        sum = 0.0;
        sum_squares = 0.0;
        count = 0;
        low = vout;
        high = vout;
        repeat (int'(window_us * 100.0)) begin
            #10;
            sum += vout;
            sum_squares += vout * vout;
            count++;
            if (vout < low) low = vout;
            if (vout > high) high = vout;
        end
        $display("model_vout_mean = %.9e", sum / count);
        $display("model_vout_rms = %.9e", $sqrt(sum_squares / count));
        $display("model_vout_min = %.9e", low);
        $display("model_vout_max = %.9e", high);
        $finish;
    end

endmodule
