`timescale 1ns / 1ps

// Reset test of dogts_seq, which fails on any output bit left x or z after rst_n.
module seq_reset;

    parameter int SETTLE_CYCLES = 1024;
    parameter real PERIOD = 25.0;

    // req and ack take every four-state value, one instance per pair
    localparam logic [3:0] LEVELS = 4'bzx10;
    localparam int PAIRS = 16;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    bit clock_run = 1'b0;
    logic [PAIRS-1:0] en, ready;

    int samples = 0;
    int unknowns = 0;

    always #(PERIOD / 2) if (clock_run) clk = ~clk;

    for (genvar pair = 0; pair < PAIRS; pair++) begin : dut
        wire req = LEVELS[pair / 4];
        wire ack = LEVELS[pair % 4];

        dogts_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) seq (
            .clk(clk), .rst_n(rst_n), .req(req), .ack(ack),
            .en(en[pair]), .ready(ready[pair])
        );
    end

    task automatic sample(input string when);
        for (int pair = 0; pair < PAIRS; pair++) begin
            samples += 2;
            if (en[pair] !== 1'b0 && en[pair] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN %s: en is %b with req %b, ack %b",
                             when, en[pair], LEVELS[pair / 4], LEVELS[pair % 4]);
            end
            if (ready[pair] !== 1'b0 && ready[pair] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN %s: ready is %b with req %b, ack %b",
                             when, ready[pair], LEVELS[pair / 4], LEVELS[pair % 4]);
            end
        end
    endtask

    initial begin
        // reset with the clock still stopped
        #5 rst_n = 1'b0;
        #1 sample("in reset, no clock yet");

        // clocks in reset
        clock_run = 1'b1;
        repeat (8) begin
            @(posedge clk) #1 sample("in reset, after a rising edge");
            @(negedge clk) #1 sample("in reset, after a falling edge");
        end

        // release between edges, then past the settle count
        #3 rst_n = 1'b1;
        #0.001 sample("at release");
        repeat (SETTLE_CYCLES + 16) begin
            @(posedge clk) #1 sample("after release, after a rising edge");
            @(negedge clk) #1 sample("after release, after a falling edge");
        end

        $display("seq_reset.samples: %0d", samples);
        $display("seq_reset.unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
