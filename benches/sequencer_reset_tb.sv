// Reset test of the wake-up sequencer, counting unknown outputs.
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD   = 5000.0;
    localparam real ASSERTED = 20_000.0;   // rst_n falls, for the later reset
    localparam real RELEASED = 60_000.0;   // rst_n rises again
    localparam real STOP     = 560_000.0;  // past ready, 80 cycles after en

    // One sequencer for each combination of enable, range_request, clock
    // (running, stopped low, stopped high) and reset (at power-up or later).
    localparam int CASES = 2 * 2 * 3 * 2;

    logic clk_running = 1'b0;
    always #(PERIOD / 2) clk_running = ~clk_running;

    logic [CASES-1:0] clk, rst_n, enable, range_request, dout_a, dout_b;
    logic [CASES-1:0] en, lpf_rst, range, ready;
    logic [CASES-1:0] cal_en, cal_pol, cal_clr, cal_store, cal_strobe;
    logic [CASES-1:0][4:0] trim_a, trim_b;
    logic [CASES-1:0][18:0] outputs;
    bit   [CASES-1:0] reset_seen;

    int unknowns = 0;
    int checks = 0;

    for (genvar i = 0; i < CASES; i++) begin : bench
        localparam bit ENABLE  = i % 2;
        localparam bit REQUEST = (i / 2) % 2;
        localparam int CLOCK   = (i / 4) % 3;
        localparam bit LATE    = (i / 12) % 2;

        sequencer dut (
            .clk(clk[i]), .rst_n(rst_n[i]), .enable(enable[i]), .range_request(range_request[i]),
            .dout_a(dout_a[i]), .dout_b(dout_b[i]),
            .en(en[i]), .lpf_rst(lpf_rst[i]), .range(range[i]), .ready(ready[i]),
            .cal_en(cal_en[i]), .cal_pol(cal_pol[i]), .cal_clr(cal_clr[i]), .cal_store(cal_store[i]),
            .cal_strobe(cal_strobe[i]), .trim_a(trim_a[i]), .trim_b(trim_b[i])
        );

        assign outputs[i] = {en[i], lpf_rst[i], range[i], ready[i], cal_en[i], cal_pol[i], cal_clr[i],
                             cal_store[i], cal_strobe[i], trim_a[i], trim_b[i]};

        assign clk[i] = CLOCK == 0 ? clk_running : CLOCK == 2;

        // Every input is unknown until 1 ns, as before power-up. The
        // comparators then answer 1 for A and 0 for B.
        initial begin
            rst_n[i] = 1'bx;
            enable[i] = 1'bx;
            range_request[i] = 1'bx;
            dout_a[i] = 1'bx;
            dout_b[i] = 1'bx;
            #1;
            enable[i] = ENABLE;
            range_request[i] = REQUEST;
            dout_a[i] = 1'b1;
            dout_b[i] = 1'b0;
            if (LATE) begin
                rst_n[i] = 1'b1;
                #(ASSERTED - 1);
            end
            rst_n[i] = 1'b0;
            reset_seen[i] = 1'b1;
            #(RELEASED - $realtime);
            rst_n[i] = 1'b1;
        end
    end

    // CHECKS
    // From the assertion of rst_n to the end, every 500 ns and just after
    // each change of rst_n.
    task automatic sample(input string when);
        for (int i = 0; i < CASES; i++) begin
            if (reset_seen[i]) begin
                checks++;
                if ((^outputs[i]) === 1'bx) begin
                    unknowns++;
                    $display("UNKNOWN %t, case %0d (enable %0d, request %0d, clock %0d, late %0d) %s: %b",
                             $realtime, i, i % 2, (i / 2) % 2, (i / 4) % 3, (i / 12) % 2, when, outputs[i]);
                end
            end
        end
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);
        reset_seen = '0;
        #2;
        sample("after the power-up reset");
        #(ASSERTED - 1);
        sample("after the later reset");
        while ($realtime < STOP) begin
            #500;
            sample("");
        end
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
