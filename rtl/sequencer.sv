// Wake-up sequencer of the cuechop channel.
`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES = 8,
    parameter int READY_CYCLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,          // asynchronous
    input  logic range_request,   // asynchronous, 1 for the high range
    output logic en,
    output logic lpf_rst,
    output logic range,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic                  clear_n;
    logic [1:0]            enable_sync;
    logic [1:0]            range_sync;
    logic [COUNT_BITS-1:0] count;
    logic                  ready_reg;
    logic                  range_moving;

    // A low enable clears at once, so the channel powers down with no clock.
    assign clear_n = rst_n & enable;

    // SYNCHRONIZERS
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) range_sync <= 2'b11;
        else        range_sync <= {range_sync[0], range_request};

    // Ready falls one clock before range moves, so the gate below never glitches.
    assign range_moving = (range_sync[0] != range) || (range_sync[1] != range);

    // RANGE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) range <= 1'b1;
        else        range <= range_sync[1];

    // WAKE-UP COUNT
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            count     <= '0;
            en        <= 1'b0;
            lpf_rst   <= 1'b1;
            ready_reg <= 1'b0;
        end else if (enable_sync[1]) begin
            en <= 1'b1;
            if (range_sync[1] != range) begin
                count     <= '0;
                lpf_rst   <= 1'b1;
                ready_reg <= 1'b0;
            end else begin
                if (count < COUNT_BITS'(READY_CYCLES)) count <= count + 1'b1;
                lpf_rst   <= (count < COUNT_BITS'(RESET_CYCLES - 1));
                ready_reg <= !range_moving && (count >= COUNT_BITS'(READY_CYCLES - 1));
            end
        end

    // A new range request drops ready at once, before it reaches the synchronizer.
    assign ready = ready_reg & (range_request == range);

endmodule
