`timescale 1ns / 1ps

// DOGTS sequencer. It enables the analog macro while the firmware holds req high, and
// raises ready once ack has been high for SETTLE_CYCLES clock cycles, which covers the
// output's settling after enable while SETTLE_CYCLES times the clock period is at least the
// specification's 20 us. The flow times it at 40 MHz, the fastest clock it may run at. A
// low req clears everything at once, whatever the clock does, and the clear is released
// through the req synchroniser. A drop of ack while req is high (a VDDA dip, or a pulse on
// a fast VDDA ramp) clears ready and restarts the count.
module dogts_seq #(
    parameter int SETTLE_CYCLES = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic ack,
    output logic en,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES);

    logic clear_n;
    logic req_meta, req_sync;
    logic ack_meta, ack_sync;
    logic [COUNT_WIDTH-1:0] count;

    assign clear_n = rst_n & req;

    // req synchroniser, cleared asynchronously by req low
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= 1'b1;
            req_sync <= req_meta;
        end
    end

    assign en = req_sync;

    // ack synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    // settle counter
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!req_sync || !ack_sync) begin
            count <= '0;
            ready <= 1'b0;
        end else if (count != COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            count <= count + 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
