// Wake-up sequencer of the cuechop channel.
`timescale 1ns/1ps

module sequencer #(
    parameter int RESET_CYCLES = 8,
    parameter int READY_CYCLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic range_request,
    output logic en,
    output logic lpf_rst,
    output logic range,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    // A low enable clears every flop at once, so the channel powers down even
    // with the clock stopped. Its release is taken through two flops.
    wire clear_n = rst_n & enable;

    logic                  enable_meta, awake;
    logic                  request_meta, request_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  ready_reg;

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
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            range     <= 1'b0;
            count     <= '0;
            lpf_rst   <= 1'b1;
            ready_reg <= 1'b0;
        end else if (!awake) begin
            range <= request_meta;
        end else if (request_sync != range) begin
            if (ready_reg) begin
                ready_reg <= 1'b0;
            end else begin
                range   <= request_sync;
                count   <= '0;
                lpf_rst <= 1'b1;
            end
        end else if (awake) begin
            if (count != COUNT_BITS'(READY_CYCLES))
                count <= count + 1'b1;
            lpf_rst   <= int'(count) + 1 < RESET_CYCLES;
            ready_reg <= int'(count) + 1 >= READY_CYCLES;
        end
    end

    // OUTPUTS
    // ready also falls at once while range_request differs from range, so a
    // read right after a range request never sees the old ready.
    assign en    = awake;
    assign ready = ready_reg & (range_request == range);

endmodule
