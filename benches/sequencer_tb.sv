// Self-checking testbench of the wake-up sequencer around the channel model.
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD       = 5000.0;  // 200 kHz chopper clock
    localparam int  RESET_CYCLES = 8;
    localparam int  READY_CYCLES = 64;
    localparam real LEVEL        = 1.0e-3;  // detector level
    localparam real TOLERANCE    = 0.01;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n;
    logic enable;
    logic range_request;
    logic en, lpf_rst, range, ready;

    real vin = LEVEL;
    real vout, final_low, final_high;

    int    failures = 0;
    int    checks = 0;
    int    case_checks = 0;
    string case_name = "power_on";

    // CLOCK
    // Stopping the clock skips whole half periods, so it resumes in phase.
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // DEVICE AND MODELS
    sequencer dut (
        .clk, .rst_n, .enable, .range_request,
        .en, .lpf_rst, .range, .ready
    );

    cuechop_model channel (.vin, .clk, .en, .lpf_rst, .range, .vout);

    // Two more instances are held awake from time zero, one in each range.
    // Their outputs are the final values that the channel must approach.
    cuechop_model settled_low  (.vin, .clk, .en(1'b1), .lpf_rst(1'b0), .range(1'b0), .vout(final_low));
    cuechop_model settled_high (.vin, .clk, .en(1'b1), .lpf_rst(1'b0), .range(1'b1), .vout(final_high));

    // CHECKING
    task automatic check(input bit ok, input string what);
        checks++;
        case_checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t, %s: %s", $realtime, case_name, what);
        end
    endtask

    task automatic start_case(input string name);
        if (case_checks == 0)
            check(1'b0, "case made no check");
        case_name = name;
        case_checks = 0;
    endtask

    function automatic real final_value();
        return range ? final_high : final_low;
    endfunction

    function automatic bit settled();
        real error = vout - final_value();
        real bound = TOLERANCE * final_value();
        if (error < 0.0) error = -error;
        if (bound < 0.0) bound = -bound;
        return error <= bound;
    endfunction

    function automatic real error_pct();
        real error = 100.0 * (vout - final_value()) / final_value();
        return error < 0.0 ? -error : error;
    endfunction

    function automatic string output_text();
        return $sformatf("output %.5f mV, final %.5f mV", vout * 1e3, final_value() * 1e3);
    endfunction

    function automatic bit known();
        return (^{en, lpf_rst, range, ready}) !== 1'bx;
    endfunction

    // Outputs of a sequencer held asleep.
    task automatic check_cleared(input string when);
        check(known(), $sformatf("unknown output %b%b%b%b %s", en, lpf_rst, range, ready, when));
        check(en === 1'b0, $sformatf("en high %s", when));
        check(lpf_rst === 1'b1, $sformatf("lpf_rst low %s", when));
        check(range === 1'b0, $sformatf("range high %s", when));
        check(ready === 1'b0, $sformatf("ready high %s", when));
    endtask

    // READY MONITOR
    // The output is read 1 ns after ready rises, so a model that moves on
    // the same clock edge does not race the check.
    real worst_error_pct = 0.0;   // at the rise of ready

    always @(posedge ready) begin
        #1;
        if (ready) begin
            check(settled(), {"ready rose with the ", output_text()});
            if (error_pct() > worst_error_pct)
                worst_error_pct = error_pct();
        end
    end

    // STATE MONITOR
    // Checked at each falling clock edge, half way between the counting edges.
    logic monitor_on = 1'b0;

    always @(negedge clk) if (monitor_on) begin
        check(known(), $sformatf("unknown output %b%b%b%b", en, lpf_rst, range, ready));
        if (ready) begin
            check(settled(), {"ready high with the ", output_text()});
            check(en && !lpf_rst, "ready high with en low or lpf_rst high");
            check(range === range_request, "ready high while range_request differs from range");
        end
        if (!en)
            check(lpf_rst === 1'b1, "lpf_rst low with en low");
    end

    // A read at the request itself, before any clock edge.
    always @(range_request) if (monitor_on) begin
        #0.001;
        if (range_request !== range)
            check(ready === 1'b0, "ready high just after a range request");
    end

    // STIMULUS HELPERS
    // Asynchronous inputs move 1.3 us after a rising edge, clear of both edges.
    task automatic to_mid_period();
        @(posedge clk);
        #1300;
    endtask

    // Counts the edges from the release of enable or rst_n, which must come
    // between edges, and checks en, lpf_rst and ready after each.
    task automatic expect_wake_up(input bit high, input int edges = READY_CYCLES);
        @(posedge clk); #1;
        check(en === 1'b0, "en high one edge after the release");
        @(posedge clk); #1;
        check(en === 1'b1, "en low two edges after the release");
        check(lpf_rst === 1'b1, "lpf_rst low as en rises");
        check(range === high, $sformatf("range %b as en rises, request %b", range, high));
        check(ready === 1'b0, "ready high as en rises");
        expect_count(high, edges);
    endtask

    // Counts from an edge at which the count was cleared.
    task automatic expect_count(input bit high, input int edges);
        for (int k = 1; k <= edges; k++) begin
            @(posedge clk); #1;
            check(en === 1'b1, $sformatf("en low %0d edges into the count", k));
            check(range === high, $sformatf("range %b %0d edges into the count", range, k));
            check(lpf_rst === (k < RESET_CYCLES),
                  $sformatf("lpf_rst %b %0d edges into the count", lpf_rst, k));
            check(ready === (k >= READY_CYCLES),
                  $sformatf("ready %b %0d edges into the count", ready, k));
        end
    endtask

    task automatic wake_up(input bit high, input int edges = READY_CYCLES);
        to_mid_period();
        range_request = high;
        enable = 1'b1;
        expect_wake_up(high, edges);
    endtask

    task automatic power_down();
        to_mid_period();
        enable = 1'b0;
        range_request = 1'b0;
        #1;
        check_cleared("after enable fell");
        repeat (3) @(posedge clk);
    endtask

    // Moves range_request while awake and follows the change edge by edge.
    task automatic change_range(input bit high);
        bit was_ready = ready;
        int edges = 0;

        to_mid_period();
        range_request = high;
        #1;
        check(ready === 1'b0, "ready high in the clock of the range request");
        #(PERIOD - 1300 - 2);
        check(ready === 1'b0, "ready high at the end of the request's clock");

        // Every edge up to the change of range.
        while (range !== high && edges < 6) begin
            @(posedge clk); #1;
            edges++;
            check(ready === 1'b0, $sformatf("ready high %0d edges after the request", edges));
            if (range === high)
                check(lpf_rst === 1'b1, "lpf_rst low as range changes");
        end
        check(range === high, $sformatf("range not changed %0d edges after the request", edges));
        check(edges <= 4, $sformatf("range took %0d edges to follow the request", edges));
        if (was_ready)
            check(edges >= 3, $sformatf("range moved %0d edges after the request, with ready set", edges));
        expect_count(high, READY_CYCLES);
    endtask

    // CASES
    initial begin
        real low_start, high_start;

        $timeformat(-6, 3, " us", 12);

        // POWER-ON RESET
        // The inputs stay unknown for the first nanosecond, as before power-up.
        // A clear held low from time zero gives the flops no edge, so
        // they would stay unknown in simulation.
        #1;
        rst_n = 1'b0;
        enable = 1'b0;
        range_request = 1'b0;
        #1;
        check_cleared("in power-on reset");
        #20000;
        rst_n = 1'b1;
        #1;
        check_cleared("after power-on reset with enable low");
        // A long settle of the two reference instances.
        #1_000_000;
        low_start = final_low;
        high_start = final_high;
        #200_000;
        check(final_low > 0.0 && final_high > final_low,
              $sformatf("final values %.5f mV low, %.5f mV high", final_low * 1e3, final_high * 1e3));
        check((final_low - low_start) < 1e-4 * final_low && (low_start - final_low) < 1e-4 * final_low,
              "low-range reference still moving after 1 ms");
        check((final_high - high_start) < 1e-4 * final_high && (high_start - final_high) < 1e-4 * final_high,
              "high-range reference still moving after 1 ms");
        monitor_on = 1'b1;

        // TWO WAKE-UPS
        start_case("wake_up_low");
        wake_up(1'b0);
        repeat (20) @(posedge clk);
        check(settled(), {"after 20 more clocks the ", output_text()});
        power_down();

        start_case("wake_up_high");
        wake_up(1'b1);
        repeat (20) @(posedge clk);
        check(settled(), {"after 20 more clocks the ", output_text()});
        power_down();

        // ENABLE DROPPED IN THE COUNT
        for (int i = 0; i < 4; i++) begin
            int at;
            bit high;
            at = i == 0 ? 3 : i == 1 ? 30 : i == 2 ? 63 : 64;
            high = i % 2;
            start_case($sformatf("drop_at_%0d", at));
            wake_up(high, at);
            power_down();
            wake_up(high);
            power_down();
        end

        // SHORT ENABLE PULSES
        // One between two edges, one across a rising edge.
        for (int i = 0; i < 2; i++) begin
            start_case(i == 0 ? "short_pulse_between_edges" : "short_pulse_across_edge");
            @(posedge clk);
            #(i == 0 ? 500 : 2500);
            enable = 1'b1;
            #4000;
            enable = 1'b0;
            #1;
            check_cleared("after the pulse");
            repeat (4) begin
                @(posedge clk); #1;
                check_cleared("after the pulse");
            end
        end

        // RESET IN THE COUNT
        start_case("reset_mid_count");
        wake_up(1'b1, 20);
        to_mid_period();
        rst_n = 1'b0;
        #1;
        check_cleared("with rst_n low");
        #2000;
        check_cleared("with rst_n low");
        rst_n = 1'b1;
        expect_wake_up(1'b1);
        power_down();

        // CLOCK STOPPED
        // Stopped low and stopped high, with ready set, then enable dropped.
        for (int i = 0; i < 2; i++) begin
            start_case(i == 0 ? "clock_stopped_low" : "clock_stopped_high");
            wake_up(1'b1);
            if (i == 0) @(negedge clk); else @(posedge clk);
            clock_running = 1'b0;
            #3000;
            enable = 1'b0;
            range_request = 1'b0;
            #1;
            check_cleared("with the clock stopped");
            #50_000;
            check_cleared("with the clock stopped");
            check(vout == 0.0, $sformatf("output %.5f mV with en low and the clock stopped", vout * 1e3));
            clock_running = 1'b1;
            repeat (3) @(posedge clk);
            #1;
            check_cleared("after the clock resumed");
            wake_up(1'b0);
            power_down();
        end

        // RANGE CHANGES
        start_case("range_change_while_ready_up");
        wake_up(1'b0);
        change_range(1'b1);

        start_case("range_change_while_ready_down");
        repeat (10) @(posedge clk);
        change_range(1'b0);

        start_case("range_change_in_count");
        power_down();
        wake_up(1'b0, 30);
        change_range(1'b1);
        power_down();

        // A request pulse that the synchronizer may or may not take, checked
        // by the monitors alone.
        start_case("range_request_pulse");
        wake_up(1'b0);
        to_mid_period();
        range_request = 1'b1;
        #7000;
        range_request = 1'b0;
        repeat (2 * READY_CYCLES) @(posedge clk);
        check(ready === 1'b1, "ready not back after the request pulse");
        check(settled(), {"after the request pulse the ", output_text()});
        power_down();

        start_case("end");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("ready_error_pct = %.4f", worst_error_pct);
        $display("final_low_mv = %.4f", final_low * 1e3);
        $display("final_high_mv = %.4f", final_high * 1e3);
        $finish;
    end

endmodule
