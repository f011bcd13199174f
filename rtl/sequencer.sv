// Wake-up sequencer of the cuechop channel, with the centre frequency search.
`timescale 1ns/1ps

module sequencer #(
    parameter int RESET_CYCLES  = 8,
    parameter int READY_CYCLES  = 80,
    parameter int SETTLE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       range_request,
    input  logic       dout_a,
    input  logic       dout_b,
    output logic       en,
    output logic       lpf_rst,
    output logic       range,
    output logic       ready,
    output logic       cal_en,
    output logic       cal_pol,
    output logic       cal_clr,
    output logic       cal_store,
    output logic       cal_strobe,
    output logic [4:0] trim_a,
    output logic [4:0] trim_b
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    // Search steps are counted in rising edges from the one that raises en.
    // Bit 4 starts at FIRST and the strobe of bit 0 comes at LAST. Each bit
    // takes four periods (P1 to P4), with rising edges E1 to E4 and falling
    // edges F1 to F4.
    localparam int FIRST       = SETTLE_CYCLES;
    localparam int LAST        = FIRST + 20;
    localparam int SEARCH_BITS = $clog2(LAST + 2);

    // A low enable clears every flop at once, so the channel powers down even
    // with the clock stopped. Its release is taken through two flops.
    wire clear_n = rst_n & enable;

    logic                   enable_meta, awake;
    logic                   request_meta, request_sync;
    logic [COUNT_BITS-1:0]  count;
    logic                   ready_reg;
    logic [SEARCH_BITS-1:0] step;
    logic                   armed;           // search not yet ended
    logic                   clear_window;    // P1 and P3
    logic                   store_window;    // P1 and P2
    logic                   clear_hold;      // F1 to F2, F3 to F4
    logic                   store_hold;      // F1 to F3

    // Flags of the period that starts at edge k, counted from en.
    function automatic logic in_search(input int k);
        return k >= FIRST && k < LAST;
    endfunction

    function automatic int phase(input int k);
        return (k - FIRST) % 4;
    endfunction

    // SYNCHRONIZERS
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            enable_meta  <= 1'b0;
            awake        <= 1'b0;
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            enable_meta  <= 1'b1;
            awake        <= enable_meta;
            request_meta <= range_request;
            request_sync <= request_meta;
        end
    end

    // RANGE AND COUNT
    // Until en rises, range loads from the first synchronizer stage, so it
    // reaches the requested value on the edge that raises en and a wake-up in
    // the high range needs no restart of the count.
    // A range change first drops ready_reg and moves range one edge later, so
    // the gate on ready below never sees the new range with the old ready_reg.
    // A change requested during the search waits for its end.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            range     <= 1'b0;
            count     <= '0;
            lpf_rst   <= 1'b1;
            ready_reg <= 1'b0;
        end else if (!awake) begin
            range <= request_meta;
        end else if (request_sync != range && !armed) begin
            if (ready_reg) begin
                ready_reg <= 1'b0;
            end else begin
                range   <= request_sync;
                count   <= '0;
                lpf_rst <= 1'b1;
            end
        end else begin
            if (count != COUNT_BITS'(READY_CYCLES))
                count <= count + 1'b1;
            lpf_rst   <= armed || int'(count) + 1 < RESET_CYCLES;
            ready_reg <= !armed && int'(count) + 1 >= READY_CYCLES;
        end
    end

    // SEARCH STEPS AND RISING-EDGE EVENTS
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            step         <= '0;
            cal_strobe   <= 1'b0;
            clear_window <= 1'b0;
            store_window <= 1'b0;
        end else if (awake && int'(step) <= LAST) begin
            step         <= step + 1'b1;
            cal_strobe   <= int'(step) + 1 > FIRST && phase(int'(step) + 1) == 0;
            clear_window <= in_search(int'(step) + 1) && phase(int'(step) + 1) % 2 == 0;
            store_window <= in_search(int'(step) + 1) && phase(int'(step) + 1) < 2;
        end
    end

    // FALLING-EDGE EVENTS
    // The comparators are read, the codes move and the CL nodes are reset
    // half a period away from the strobe, the store and the start of each
    // integration, so that none of them races another. armed is set from the
    // first synchronizer stage, which has settled by then, and is always up
    // before en rises.
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            armed      <= 1'b0;
            trim_a     <= '0;
            trim_b     <= '0;
            cal_pol    <= 1'b0;
            clear_hold <= 1'b0;
            store_hold <= 1'b0;
        end else if (!awake) begin
            armed <= enable_meta;
        end else if (armed && int'(step) >= FIRST) begin
            if (phase(int'(step)) == 0) begin
                if (int'(step) > FIRST) begin
                    trim_a[4 - (int'(step) - FIRST) / 4 + 1] <= dout_a;
                    trim_b[4 - (int'(step) - FIRST) / 4 + 1] <= dout_b;
                end
                if (int'(step) < LAST) begin
                    trim_a[4 - (int'(step) - FIRST) / 4] <= 1'b1;
                    trim_b[4 - (int'(step) - FIRST) / 4] <= 1'b1;
                end else begin
                    armed <= 1'b0;
                end
                cal_pol <= 1'b0;
            end else if (phase(int'(step)) == 2) begin
                cal_pol <= 1'b1;
            end
            clear_hold <= in_search(int'(step)) && phase(int'(step)) % 2 == 0;
            store_hold <= in_search(int'(step)) && phase(int'(step)) < 2;
        end
    end

    // OUTPUTS
    // ready also falls at once while range_request differs from range, so a
    // read right after a range request never sees the old ready.
    // Each gated output is the AND of a rising-edge and a falling-edge flop
    // that never move together, and both fall on a clear, so none can glitch.
    assign en    = awake;
    assign ready = ready_reg & (range_request == range);

    assign cal_en    = awake & armed;
    assign cal_clr   = clear_window & clear_hold;
    assign cal_store = store_window & store_hold;

endmodule
