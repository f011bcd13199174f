// Self-checking testbench of the wake-up sequencer around the channel model.
`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD        = 5000.0;  // 200 kHz chopper clock
    localparam int  RESET_CYCLES  = 8;
    localparam int  READY_CYCLES  = 80;
    localparam int  SETTLE_CYCLES = 1;
    localparam real LEVEL         = 1.0e-3;  // detector level
    localparam real TOLERANCE     = 0.01;

    // Search steps in rising edges from the one that raises en: bit 4 starts
    // at FIRST and the strobe of bit 0 comes at LAST. lpf_rst falls at RELEASE.
    localparam int FIRST   = SETTLE_CYCLES;
    localparam int LAST    = FIRST + 20;
    localparam int RELEASE = LAST + 1 > RESET_CYCLES ? LAST + 1 : RESET_CYCLES;

    // Unit 0 is the channel. The fixtures hold a sequencer and a model each,
    // whose centres put A and B on different codes at the low end of the
    // code, in the middle and at the high end.
    localparam int UNITS    = 4;
    localparam int CHANNEL  = 0;
    localparam int LOW_END  = 1;
    localparam int MIDDLE   = 2;
    localparam int HIGH_END = 3;

    // The high-end fixture asks for ready before its search can end, so
    // ready must wait for the first edge after it.
    localparam int SHORT_READY = 10;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n;
    logic enable;
    logic range_request;
    logic [UNITS-1:1] fixture_enable = '0;

    logic en, lpf_rst, range, ready;
    logic cal_en, cal_pol, cal_clr, cal_store, cal_strobe;
    logic [4:0] trim_a, trim_b;

    wire  [UNITS-1:0]      unit_enable  = {fixture_enable, enable};
    wire  [UNITS-1:0]      unit_request = UNITS'(range_request);
    logic [UNITS-1:0]      unit_en, unit_lpf_rst, unit_range, unit_ready;
    logic [UNITS-1:0]      unit_cal_en, unit_cal_pol, unit_cal_clr, unit_cal_store, unit_cal_strobe;
    logic [UNITS-1:0]      unit_dout_a, unit_dout_b;
    logic [UNITS-1:0][4:0] unit_trim_a, unit_trim_b;
    logic [UNITS-1:0][18:0] unit_outputs;   // en, lpf_rst, range, ready, cal_*, trim_a, trim_b

    // Each model's centres and bank step, read after its plusargs, and the
    // codes that the search must find.
    real                   unit_f0_a [UNITS], unit_f0_b [UNITS], unit_dc_rel [UNITS], unit_half_step [UNITS];
    int                    unit_code_a [UNITS], unit_code_b [UNITS];
    logic [UNITS-1:0][4:0] expected_a, expected_b;

    real vin = LEVEL;
    real vout, final_low, final_high;

    int    failures = 0;
    int    checks = 0;
    int    case_checks = 0;
    string case_name = "power_on";
    logic  monitor_on = 1'b0;
    real   longest_search = 0.0;
    int    searches = 0;

    // CLOCK
    // Stopping the clock skips whole half periods, so it resumes in phase.
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // CHANNEL OUTPUTS
    assign en         = unit_en[CHANNEL];
    assign lpf_rst    = unit_lpf_rst[CHANNEL];
    assign range      = unit_range[CHANNEL];
    assign ready      = unit_ready[CHANNEL];
    assign cal_en     = unit_cal_en[CHANNEL];
    assign cal_pol    = unit_cal_pol[CHANNEL];
    assign cal_clr    = unit_cal_clr[CHANNEL];
    assign cal_store  = unit_cal_store[CHANNEL];
    assign cal_strobe = unit_cal_strobe[CHANNEL];
    assign trim_a     = unit_trim_a[CHANNEL];
    assign trim_b     = unit_trim_b[CHANNEL];

    // Two more instances are held awake from time zero at the channel's
    // expected codes, one in each range. Their outputs are the final values
    // that the channel must approach.
    cuechop_model settled_low (
        .vin, .clk, .en(1'b1), .lpf_rst(1'b0), .range(1'b0),
        .trim_a(expected_a[CHANNEL]), .trim_b(expected_b[CHANNEL]),
        .cal_en(1'b0), .cal_pol(1'b0), .cal_clr(1'b0), .cal_store(1'b0), .cal_strobe(1'b0),
        .vout(final_low), .dout_a(), .dout_b()
    );
    cuechop_model settled_high (
        .vin, .clk, .en(1'b1), .lpf_rst(1'b0), .range(1'b1),
        .trim_a(expected_a[CHANNEL]), .trim_b(expected_b[CHANNEL]),
        .cal_en(1'b0), .cal_pol(1'b0), .cal_clr(1'b0), .cal_store(1'b0), .cal_strobe(1'b0),
        .vout(final_high), .dout_a(), .dout_b()
    );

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

    function automatic string unit_name(input int u);
        case (u)
            CHANNEL:  return "channel";
            LOW_END:  return "low end";
            MIDDLE:   return "middle";
            default:  return "high end";
        endcase
    endfunction

    function automatic bit unit_known(input int u);
        return (^unit_outputs[u]) !== 1'bx;
    endfunction

    function automatic bit known();
        return unit_known(CHANNEL);
    endfunction

    // Outputs of a sequencer held asleep.
    task automatic check_unit_cleared(input int u, input string when);
        string where = u == CHANNEL ? when : $sformatf("%s %s", unit_name(u), when);
        logic [18:0] word = unit_outputs[u];
        check(unit_known(u), $sformatf("unknown output %b %s", unit_outputs[u], where));
        check(unit_en[u] === 1'b0, $sformatf("en high %s", where));
        check(unit_lpf_rst[u] === 1'b1, $sformatf("lpf_rst low %s", where));
        check(unit_range[u] === 1'b0, $sformatf("range high %s", where));
        check(unit_ready[u] === 1'b0, $sformatf("ready high %s", where));
        check(word[14:10] === 5'b0,
              $sformatf("cal_en, cal_pol, cal_clr, cal_store, cal_strobe %b%b%b%b%b %s", unit_cal_en[u],
                        unit_cal_pol[u], unit_cal_clr[u], unit_cal_store[u], unit_cal_strobe[u], where));
        check(unit_trim_a[u] === 5'd0 && unit_trim_b[u] === 5'd0,
              $sformatf("codes %b %b %s", unit_trim_a[u], unit_trim_b[u], where));
    endtask

    task automatic check_cleared(input string when);
        check_unit_cleared(CHANNEL, when);
    endtask

    // SEARCH EXPECTATIONS
    // The search keeps a bit while the section's f0 at the code under test
    // lies above f_clk (1 - HALF_STEP), so it ends on the highest such code.
    function automatic real centre(input int u, input bit b, input int code);
        real f0 = b ? unit_f0_b[u] : unit_f0_a[u];
        int  measured = b ? unit_code_b[u] : unit_code_a[u];
        return f0 * (1.0 + measured * unit_dc_rel[u]) / (1.0 + code * unit_dc_rel[u]);
    endfunction

    function automatic logic [4:0] search_result(input int u, input bit b);
        int found = 0;
        for (int code = 0; code < 32; code++)
            if (centre(u, b, code) > 1e9 / PERIOD * (1.0 - unit_half_step[u]))
                found = code;
        return 5'(found);
    endfunction

    function automatic int nearest_code(input int u, input bit b);
        int  best = 0;
        real error, best_error = 1e12;
        for (int code = 0; code < 32; code++) begin
            error = centre(u, b, code) - 1e9 / PERIOD;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best = code;
                best_error = error;
            end
        end
        return best;
    endfunction

    // Code after a number of samples, the first of which only sets bit 4.
    function automatic logic [4:0] code_after(input logic [4:0] found, input int samples);
        int bit_index = 5 - samples;
        if (samples <= 0) return 5'd0;
        if (samples >= 6) return found;
        return 5'((int'(found) & (32 - (1 << (bit_index + 1)))) | (1 << bit_index));
    endfunction

    logic [4:0] found_a, found_b;   // by the channel's last search

    task automatic check_codes(input int u, input string when);
        int nearest_a = nearest_code(u, 1'b0);
        int nearest_b = nearest_code(u, 1'b1);
        if (u == CHANNEL) begin
            found_a = unit_trim_a[u];
            found_b = unit_trim_b[u];
        end
        check(unit_trim_a[u] === expected_a[u],
              $sformatf("%s trim_a %b, expected %0d, %s", unit_name(u), unit_trim_a[u], expected_a[u], when));
        check(unit_trim_b[u] === expected_b[u],
              $sformatf("%s trim_b %b, expected %0d, %s", unit_name(u), unit_trim_b[u], expected_b[u], when));
        check(int'(unit_trim_a[u]) - nearest_a <= 1 && nearest_a - int'(unit_trim_a[u]) <= 1,
              $sformatf("%s trim_a %0d, code %0d nearest the clock, %s", unit_name(u), unit_trim_a[u], nearest_a, when));
        check(int'(unit_trim_b[u]) - nearest_b <= 1 && nearest_b - int'(unit_trim_b[u]) <= 1,
              $sformatf("%s trim_b %0d, code %0d nearest the clock, %s", unit_name(u), unit_trim_b[u], nearest_b, when));
    endtask

    // Every search output after the edge that ends step k (0 when en rose).
    task automatic expect_search(input int u, input int k, input bit rising);
        int    j = k - FIRST;
        int    samples;
        bit    in_search = j >= 0 && j < 20;
        string where;

        if (rising)
            where = $sformatf("%s, rising edge %0d after en", unit_name(u), k);
        else
            where = $sformatf("%s, falling edge %0d after en", unit_name(u), k);

        check(unit_known(u), $sformatf("unknown output %b, %s", unit_outputs[u], where));
        check(unit_cal_en[u] === (rising ? k <= LAST : k < LAST), $sformatf("cal_en %b, %s", unit_cal_en[u], where));
        check(unit_cal_strobe[u] === (j >= 4 && j <= 20 && j % 4 == 0),
              $sformatf("cal_strobe %b, %s", unit_cal_strobe[u], where));
        if (rising) begin
            samples = j <= 0 ? 0 : (j - 1) / 4 + 1;
            check(unit_cal_clr[u] === 1'b0, $sformatf("cal_clr high, %s", where));
            check(unit_cal_store[u] === (in_search && j % 4 == 1), $sformatf("cal_store %b, %s", unit_cal_store[u], where));
            check(unit_cal_pol[u] === (j >= 1 && j <= 20 && (j - 1) % 4 >= 2),
                  $sformatf("cal_pol %b, %s", unit_cal_pol[u], where));
        end else begin
            samples = j < 0 ? 0 : j / 4 + 1;
            check(unit_cal_clr[u] === (in_search && j % 2 == 0), $sformatf("cal_clr %b, %s", unit_cal_clr[u], where));
            check(unit_cal_store[u] === (in_search && j % 4 < 2), $sformatf("cal_store %b, %s", unit_cal_store[u], where));
            check(unit_cal_pol[u] === (in_search && j % 4 >= 2), $sformatf("cal_pol %b, %s", unit_cal_pol[u], where));
        end
        check(unit_trim_a[u] === code_after(expected_a[u], samples) &&
              unit_trim_b[u] === code_after(expected_b[u], samples),
              $sformatf("codes %0d %0d, expected %0d %0d, %s", unit_trim_a[u], unit_trim_b[u],
                        code_after(expected_a[u], samples), code_after(expected_b[u], samples), where));
        if (unit_cal_en[u] === 1'b1) begin
            check(unit_lpf_rst[u] === 1'b1, $sformatf("lpf_rst low in the search, %s", where));
            check(unit_ready[u] === 1'b0, $sformatf("ready high in the search, %s", where));
        end
    endtask

    // UNITS
    for (genvar u = 0; u < UNITS; u++) begin : unit
        sequencer #(
            .RESET_CYCLES(RESET_CYCLES), .READY_CYCLES(u == HIGH_END ? SHORT_READY : READY_CYCLES),
            .SETTLE_CYCLES(SETTLE_CYCLES)
        ) dut (
            .clk, .rst_n, .enable(unit_enable[u]), .range_request(unit_request[u]),
            .dout_a(unit_dout_a[u]), .dout_b(unit_dout_b[u]),
            .en(unit_en[u]), .lpf_rst(unit_lpf_rst[u]), .range(unit_range[u]), .ready(unit_ready[u]),
            .cal_en(unit_cal_en[u]), .cal_pol(unit_cal_pol[u]), .cal_clr(unit_cal_clr[u]),
            .cal_store(unit_cal_store[u]), .cal_strobe(unit_cal_strobe[u]),
            .trim_a(unit_trim_a[u]), .trim_b(unit_trim_b[u])
        );

        assign unit_outputs[u] = {unit_en[u], unit_lpf_rst[u], unit_range[u], unit_ready[u],
                                  unit_cal_en[u], unit_cal_pol[u], unit_cal_clr[u], unit_cal_store[u],
                                  unit_cal_strobe[u], unit_trim_a[u], unit_trim_b[u]};

        // Each fixture's centres put the target half way between the wanted
        // code and the next (codes 0 and 1, 10 and 21, 31 and 30). Only
        // their comparators are read, so they take a coarse step, whose
        // ticks still fall between clock edges.
        if (u == CHANNEL) begin : fixture
            cuechop_model channel (
                .vin, .clk, .en(unit_en[u]), .lpf_rst(unit_lpf_rst[u]), .range(unit_range[u]),
                .trim_a(unit_trim_a[u]), .trim_b(unit_trim_b[u]),
                .cal_en(unit_cal_en[u]), .cal_pol(unit_cal_pol[u]), .cal_clr(unit_cal_clr[u]),
                .cal_store(unit_cal_store[u]), .cal_strobe(unit_cal_strobe[u]),
                .vout, .dout_a(unit_dout_a[u]), .dout_b(unit_dout_b[u])
            );
        end else begin : fixture
            localparam real F0_A_HZ = u == LOW_END ? 149.06e3 : u == MIDDLE ? 180.76e3 : 247.34e3;
            localparam real F0_B_HZ = u == LOW_END ? 152.23e3 : u == MIDDLE ? 215.64e3 : 244.17e3;

            real fixture_vout;

            cuechop_model #(.STEP_NS(500.0), .F0_A_HZ(F0_A_HZ), .F0_B_HZ(F0_B_HZ)) channel (
                .vin, .clk, .en(unit_en[u]), .lpf_rst(unit_lpf_rst[u]), .range(unit_range[u]),
                .trim_a(unit_trim_a[u]), .trim_b(unit_trim_b[u]),
                .cal_en(unit_cal_en[u]), .cal_pol(unit_cal_pol[u]), .cal_clr(unit_cal_clr[u]),
                .cal_store(unit_cal_store[u]), .cal_strobe(unit_cal_strobe[u]),
                .vout(fixture_vout), .dout_a(unit_dout_a[u]), .dout_b(unit_dout_b[u])
            );
        end

        initial begin
            #1;
            unit_f0_a[u] = fixture.channel.f0_a_hz;
            unit_f0_b[u] = fixture.channel.f0_b_hz;
            unit_code_a[u] = fixture.channel.code_a;
            unit_code_b[u] = fixture.channel.code_b;
            unit_dc_rel[u] = fixture.channel.dc_rel;
            unit_half_step[u] = fixture.channel.half_step;
            expected_a[u] = search_result(u, 1'b0);
            expected_b[u] = search_result(u, 1'b1);
        end

        // SEARCH MONITOR
        // Every output is compared with the search's timing 1 ns after each
        // clock edge.
        int edges = -1;     // rising edges since en rose

        always @(posedge clk) begin
            #1;
            if (unit_en[u] !== 1'b1) begin
                edges = -1;
            end else begin
                edges++;
                if (monitor_on) expect_search(u, edges, 1'b1);
            end
        end

        always @(negedge clk) begin
            #1;
            if (monitor_on && unit_en[u] === 1'b1 && edges >= 0)
                expect_search(u, edges, 1'b0);
        end

        // Outside the edge checks, ready and a low lpf_rst never meet cal_en.
        always @(unit_cal_en[u], unit_ready[u], unit_lpf_rst[u]) if (monitor_on) begin
            #0.001;
            if (unit_cal_en[u] === 1'b1)
                check(unit_ready[u] === 1'b0 && unit_lpf_rst[u] === 1'b1,
                      $sformatf("%s ready %b, lpf_rst %b with cal_en high", unit_name(u), unit_ready[u], unit_lpf_rst[u]));
        end

        // Every search output moves only on a clock edge or a clear, once
        // in each time step, and cal_clr and cal_store are high together
        // only from the falling edge that starts a bit to the next rising one.
        real last_edge = -1.0, last_clear = -1.0, last_change = -1.0;

        always @(clk) last_edge = $realtime;
        always @(negedge unit_enable[u], negedge rst_n) last_clear = $realtime;

        always @(unit_cal_en[u], unit_cal_pol[u], unit_cal_clr[u], unit_cal_store[u], unit_cal_strobe[u],
                 unit_trim_a[u], unit_trim_b[u]) if (monitor_on) begin
            real at;
            at = $realtime;
            check(at != last_change, $sformatf("%s search outputs moved twice at one instant", unit_name(u)));
            last_change = at;
            #0.001;
            check(at == last_edge || at == last_clear,
                  $sformatf("%s search outputs moved away from a clock edge or clear", unit_name(u)));
            if (unit_cal_clr[u] === 1'b1 && unit_cal_store[u] === 1'b1)
                check(clk === 1'b0 && edges - FIRST >= 0 && edges - FIRST < 20 && (edges - FIRST) % 4 == 0,
                      $sformatf("%s cal_clr and cal_store high together %0d edges after en", unit_name(u), edges));
        end

        // SEARCH LENGTH
        // From the start of bit 4 to the fall of cal_en after the last sample.
        real cal_rise = 0.0;

        always @(posedge unit_cal_en[u]) cal_rise = $realtime;

        always @(negedge unit_cal_en[u]) if (monitor_on && unit_enable[u] === 1'b1 && rst_n === 1'b1) begin
            real length;
            length = $realtime - cal_rise - FIRST * PERIOD;
            check(length <= 21 * PERIOD, $sformatf("%s search took %.1f us", unit_name(u), length * 1e-3));
            if (length > longest_search) longest_search = length;
            searches++;
        end
    end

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

    always @(negedge clk) if (monitor_on) begin
        check(known(), $sformatf("unknown output %b", unit_outputs[CHANNEL]));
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
    // between edges, and checks en, lpf_rst and ready after each. A count
    // that outlasts the search also checks the codes it found.
    task automatic expect_wake_up(input bit high, input int edges = READY_CYCLES);
        @(posedge clk); #1;
        check(en === 1'b0, "en high one edge after the release");
        check(cal_en === 1'b0, "cal_en high one edge after the release");
        @(posedge clk); #1;
        check(en === 1'b1, "en low two edges after the release");
        check(cal_en === 1'b1, "cal_en low as en rises");
        check(lpf_rst === 1'b1, "lpf_rst low as en rises");
        check(range === high, $sformatf("range %b as en rises, request %b", range, high));
        check(ready === 1'b0, "ready high as en rises");
        expect_count(high, edges, RELEASE);
        if (edges > LAST)
            check_codes(CHANNEL, "after the search");
    endtask

    // Counts from an edge at which the count was cleared.
    task automatic expect_count(input bit high, input int edges, input int release_edge);
        for (int k = 1; k <= edges; k++) begin
            @(posedge clk); #1;
            check(en === 1'b1, $sformatf("en low %0d edges into the count", k));
            check(range === high, $sformatf("range %b %0d edges into the count", range, k));
            check(lpf_rst === (k < release_edge),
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
        expect_count(high, READY_CYCLES, RESET_CYCLES);
        check_codes(CHANNEL, "after a range change");
    endtask

    // FIXTURE HELPERS
    // Wakes a fixture unit in the low range and stops at the edge that
    // raises en.
    task automatic wake_unit(input int u);
        to_mid_period();
        fixture_enable[u] = 1'b1;
        @(posedge clk); #1;
        check(unit_en[u] === 1'b0, $sformatf("%s en high one edge after the release", unit_name(u)));
        @(posedge clk); #1;
        check(unit_en[u] === 1'b1 && unit_cal_en[u] === 1'b1,
              $sformatf("%s en %b, cal_en %b two edges after the release", unit_name(u), unit_en[u], unit_cal_en[u]));
    endtask

    task automatic search_unit(input int u);
        int ready_edge = u != HIGH_END ? READY_CYCLES : SHORT_READY > LAST ? SHORT_READY : LAST + 1;
        wake_unit(u);
        for (int k = 1; k <= READY_CYCLES; k++) begin
            @(posedge clk); #1;
            check(unit_lpf_rst[u] === (k < RELEASE),
                  $sformatf("%s lpf_rst %b %0d edges after en", unit_name(u), unit_lpf_rst[u], k));
            check(unit_ready[u] === (k >= ready_edge),
                  $sformatf("%s ready %b %0d edges after en", unit_name(u), unit_ready[u], k));
        end
        check_codes(u, "after the search");
    endtask

    task automatic power_down_unit(input int u);
        to_mid_period();
        fixture_enable[u] = 1'b0;
        #1;
        check_unit_cleared(u, "after enable fell");
        repeat (3) @(posedge clk);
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
            at = i == 0 ? 3 : i == 1 ? 30 : i == 2 ? READY_CYCLES - 1 : READY_CYCLES;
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

        // A request in the search waits for its end, and the codes hold.
        start_case("range_change_in_search");
        wake_up(1'b0, 10);
        to_mid_period();
        range_request = 1'b1;
        #1;
        check(ready === 1'b0, "ready high in the clock of the range request");
        for (int k = 12; k <= LAST; k++) begin
            @(posedge clk); #1;
            check(range === 1'b0, $sformatf("range moved in the search, %0d edges after en", k));
            check(lpf_rst === 1'b1 && ready === 1'b0, $sformatf("lpf_rst %b, ready %b in the search", lpf_rst, ready));
        end
        @(posedge clk); #1;
        check(cal_en === 1'b0 && range === 1'b1 && lpf_rst === 1'b1,
              $sformatf("cal_en %b, range %b, lpf_rst %b on the edge after the search", cal_en, range, lpf_rst));
        expect_count(1'b1, READY_CYCLES, RESET_CYCLES);
        check_codes(CHANNEL, "after a range change requested in the search");
        check(settled(), {"after a range change requested in the search the ", output_text()});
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

        // SEARCH AT THE ENDS OF THE CODE AND IN THE MIDDLE
        for (int u = LOW_END; u <= HIGH_END; u++) begin
            start_case($sformatf("search_%0s", u == LOW_END ? "low_end" : u == MIDDLE ? "middle" : "high_end"));
            if (u == LOW_END)
                check(expected_a[u] <= 1 && expected_b[u] <= 1, "low-end fixture not at codes 0 and 1");
            else if (u == HIGH_END)
                check(expected_a[u] >= 30 && expected_b[u] >= 30, "high-end fixture not at codes 30 and 31");
            else
                check(expected_a[u] > 1 && expected_a[u] < 30 && expected_b[u] > 1 && expected_b[u] < 30,
                      "middle fixture at an end of the code");
            check(expected_a[u] != expected_b[u], $sformatf("%s fixture gives A and B one code", unit_name(u)));
            search_unit(u);
            power_down_unit(u);
        end

        // ENABLE DROPPED IN THE SEARCH
        // In bit 4 before and after its code is set, in bits 2 and 0, on the
        // last strobe, and between the last sample and the fall of lpf_rst.
        // Each drop clears the codes, and the next wake-up finds them again.
        for (int i = 0; i < 7; i++) begin
            int at, after;
            at    = i == 0 ? 1 : i == 1 ? 3 : i == 2 ? 10 : i == 3 ? 18 : i == 4 ? 20 : 21;
            after = i == 1 || i == 3 || i == 4 || i == 6 ? 3800 : 1300;
            start_case($sformatf("search_dropped_at_%0d_%0dns", at, after));
            wake_unit(MIDDLE);
            repeat (at) @(posedge clk);
            #(after);
            check(unit_cal_en[MIDDLE] === (at < LAST || after < PERIOD / 2),
                  $sformatf("cal_en %b before the drop", unit_cal_en[MIDDLE]));
            fixture_enable[MIDDLE] = 1'b0;
            #1;
            check_unit_cleared(MIDDLE, "with enable dropped in the search");
            repeat (3) begin
                @(posedge clk); #1;
                check_unit_cleared(MIDDLE, "after enable dropped in the search");
            end
            search_unit(MIDDLE);
            power_down_unit(MIDDLE);
        end

        start_case("end");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("searches = %0d", searches);
        $display("search_us = %.1f", longest_search * 1e-3);
        $display("code_a = %0d", found_a);
        $display("code_b = %0d", found_b);
        $display("ready_error_pct = %.4f", worst_error_pct);
        $display("final_low_mv = %.4f", final_low * 1e3);
        $display("final_high_mv = %.4f", final_high * 1e3);
        $finish;
    end

endmodule
