`timescale 1ns / 1ps

// Self-checking testbench of dogts_seq around the behavioural macro model.
module seq_bench;

    parameter int SETTLE_CYCLES = 1024;
    parameter real PERIOD = 25.0;

    localparam int S = SETTLE_CYCLES;
    localparam real VDDA_ON = 3.0;
    localparam real TRIP_RISE = 2.175;
    localparam real TRIP_FALL = 2.080;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic req = 1'bx;
    logic en, ready;
    wire ack;
    real vdda = 0.0;
    bit clock_run = 1'b1;
    bit reset_seen = 1'b0;

    int checks = 0;
    int failures = 0;
    string case_name = "power-up";

    dogts_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .req(req), .ack(ack), .en(en), .ready(ready)
    );

    dogts_macro_model #(.TRIP_RISE(TRIP_RISE), .TRIP_FALL(TRIP_FALL)) macro (
        .en(en), .vdda(vdda), .ack(ack)
    );

    // The clock stays on its grid when it is stopped and restarted, so every
    // stimulus below can be placed between edges.
    always #(PERIOD / 2) if (clock_run) clk = ~clk;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 30)
                $display("FAIL %0.3f ns [%s] %s", $realtime, case_name, what);
        end
    endtask

    // Edge counters
    // Each counts rising clock edges since its condition last became true, and the
    // monitors below compare them with what the sequencer should have done.
    wire clear = !(req === 1'b1 && rst_n === 1'b1);
    int req_edges = 0;
    int ack_edges = 0;
    int sync_edges = 0;
    int ack_low_edges = 1 << 20;
    realtime last_edge = -1.0;
    realtime armed_time = 0.0;
    realtime ack_time = 0.0;
    realtime ready_time = 0.0;
    real vdda_at_ready = 0.0;

    always @(posedge clk) begin
        last_edge = $realtime;
        req_edges = clear ? 0 : req_edges + 1;
        ack_edges = (clear || ack !== 1'b1) ? 0 : ack_edges + 1;
        sync_edges = (clear || dut.req_sync !== 1'b1 || dut.ack_sync !== 1'b1) ? 0 : sync_edges + 1;
        ack_low_edges = ack_low_edges + 1;
    end

    always @(posedge clear) begin
        req_edges = 0;
        ack_edges = 0;
        sync_edges = 0;
    end

    always @(negedge ack) begin
        ack_edges = 0;
        ack_low_edges = 0;
    end

    always @(posedge ack) ack_time = $realtime;
    always @(negedge clear or posedge ack) armed_time = $realtime;

    // Safety after every change
    always @(en or ready or req or rst_n or ack) begin
        #0.001;
        if (reset_seen) begin
            check(en === 1'b0 || en === 1'b1, "en unknown");
            check(ready === 1'b0 || ready === 1'b1, "ready unknown");
            check(!(en === 1'b1 && clear), "en high while req or rst_n is low");
            check(!(ready === 1'b1 && en !== 1'b1), "ready high without en");
        end
    end

    // Output edges
    always @(posedge en) begin
        check(last_edge == $realtime, "en rose between clock edges");
        check(req_edges == 2 || req_edges == 3,
              $sformatf("en rose %0d edges after req, expected 2 or 3", req_edges));
    end

    always @(negedge en) begin
        if (reset_seen)
            check(clear, "en fell with req and rst_n high");
    end

    always @(posedge ready) begin
        ready_time = $realtime;
        vdda_at_ready = vdda;
        check(last_edge == $realtime, "ready rose between clock edges");
        check($realtime - armed_time > (S + 1) * PERIOD,
              $sformatf("ready %0.1f cycles after ACK and req were both high",
                        ($realtime - armed_time) / PERIOD));
        check(sync_edges == S,
              $sformatf("ready rose %0d edges after the synchronised ack, expected %0d",
                        sync_edges, S));
        check(ack_edges == S + 2 || ack_edges == S + 3,
              $sformatf("ready rose on edge %0d of ack, expected %0d or %0d",
                        ack_edges, S + 2, S + 3));
        check(vdda >= TRIP_RISE, $sformatf("ready rose with VDDA at %0.3f V", vdda));
    end

    always @(negedge ready) begin
        if (reset_seen)
            check(clear || ack_low_edges == 3 || ack_low_edges == 4,
                  $sformatf("ready fell %0d edges after ack fell", ack_low_edges));
    end

    // Liveness, once for each run of edges
    always @(posedge clk) begin
        #1;
        if (req_edges == 3)
            check(en === 1'b1, "en still low 3 edges after req");
        if (ack_edges == S + 3)
            check(ready === 1'b1, $sformatf("ready still low %0d edges after ack", S + 3));
        if (ack_low_edges == 4 && ack === 1'b0)
            check(ready === 1'b0, "ready still high 4 edges after ack fell");
    end

    // Stimulus helpers

    task automatic between_edges();
        @(posedge clk);
        #7;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #7;
    endtask

    // Waits for a level on ready or ack, at most limit edges, and returns the edges waited.
    task automatic wait_ready(input logic level, input int limit, output int edges);
        edges = 0;
        while (ready !== level && edges < limit) begin
            @(posedge clk);
            #1;
            edges++;
        end
    endtask

    task automatic wait_ack(input logic level, input int limit, output int edges);
        edges = 0;
        while (ack !== level && edges < limit) begin
            @(posedge clk);
            #1;
            edges++;
        end
    endtask

    task automatic drop_req();
        req = 1'b0;
        #0.001;
        check(en === 1'b0 && ready === 1'b0, "en or ready still high just after req fell");
    endtask

    // Raises req and waits for ready, then checks the time from ACK to ready.
    task automatic enable_and_settle();
        int edges;

        between_edges();
        req = 1'b1;
        wait_ack(1'b1, 200, edges);
        check(ack === 1'b1, "no ACK after enable");
        wait_ready(1'b1, S + 100, edges);
        check(ready === 1'b1, "no ready after enable");
        check(ready_time - ack_time > (S + 1) * PERIOD && ready_time - ack_time <= (S + 3) * PERIOD,
              $sformatf("ready %0.2f cycles after ACK, expected %0d to %0d",
                        (ready_time - ack_time) / PERIOD, S + 1, S + 3));
        wait_edges(20);
        check(ready === 1'b1 && en === 1'b1, "ready or en not held");
    endtask

    task automatic start_case(input string name);
        case_name = name;
        between_edges();
        req = 1'b0;
        vdda = VDDA_ON;
        rst_n = 1'b1;
        wait_edges(100);
    endtask

    int edges;
    int stopped_at;
    realtime fell;

    // simulation-time limit
    initial begin
        #(2.0 * PERIOD * (4 * S + 100000));
        $fatal(1, "seq_bench: stopped at the simulation-time limit in case %s", case_name);
    end

    initial begin
        // power-on reset, macro unpowered
        #2;
        rst_n = 1'b0;
        req = 1'b0;
        reset_seen = 1'b1;
        wait_edges(10);
        check(en === 1'b0 && ready === 1'b0, "outputs not cleared by rst_n");

        // normal enable, then req dropped
        start_case("normal");
        enable_and_settle();
        between_edges();
        fell = $realtime;
        drop_req();
        check(last_edge < fell, "a clock edge fell inside the req drop");
        wait_edges(50);
        check(en === 1'b0 && ready === 1'b0 && ack === 1'b0, "outputs or ACK back without req");

        // low req pulses shorter than a clock period, between edges and across an edge
        start_case("req pulse between edges");
        enable_and_settle();
        between_edges();
        drop_req();
        #10 req = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 4 || edges == S + 5,
              $sformatf("ready %0d edges after a 10 ns req pulse, expected %0d or %0d",
                        edges, S + 4, S + 5));

        start_case("req pulse across an edge");
        enable_and_settle();
        @(posedge clk);
        #(PERIOD - 3.0);
        drop_req();
        #6 req = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 4 || edges == S + 5,
              $sformatf("ready %0d edges after a 6 ns req pulse, expected %0d or %0d",
                        edges, S + 4, S + 5));

        start_case("2 ns req pulse");
        enable_and_settle();
        between_edges();
        drop_req();
        #2 req = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 4 || edges == S + 5,
              $sformatf("ready %0d edges after a 2 ns req pulse, expected %0d or %0d",
                        edges, S + 4, S + 5));

        // ACK forced high through the pulse, so that only req can clear the count
        start_case("req pulse with ACK held");
        enable_and_settle();
        force ack = 1'b1;
        between_edges();
        drop_req();
        #10 req = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 2 || edges == S + 3,
              $sformatf("ready %0d edges after the pulse with ACK held, expected %0d or %0d",
                        edges, S + 2, S + 3));
        release ack;
        wait_edges(10);
        check(ready === 1'b1, "ready lost after ACK was released");

        // req low and high with the clock stopped
        start_case("stopped clock");
        enable_and_settle();
        @(negedge clk);
        clock_run = 1'b0;
        #100;
        drop_req();
        #500 req = 1'b1;
        #5000;
        check(en === 1'b0 && ready === 1'b0, "en or ready rose without a clock");
        clock_run = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(ready === 1'b1, "no ready after the clock restarted");

        start_case("clock stopped mid-count");
        between_edges();
        req = 1'b1;
        wait_ack(1'b1, 200, edges);
        wait_edges(S / 2);
        @(posedge clk);
        #1;
        clock_run = 1'b0;
        stopped_at = ack_edges;
        #5000;
        check(ready === 1'b0 && en === 1'b1, "ready rose or en fell while the clock was stopped");
        clock_run = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 2 - stopped_at || edges == S + 3 - stopped_at,
              $sformatf("ready %0d edges after the restart, %0d before the stop", edges, stopped_at));

        // VDDA dip while req is high
        start_case("VDDA dip");
        enable_and_settle();
        between_edges();
        vdda = 1.5;
        wait_ack(1'b0, 40, edges);
        check(ack === 1'b0, "ACK stayed high in the dip");
        wait_ready(1'b0, 10, edges);
        check(ready === 1'b0 && edges >= 2 && edges <= 4,
              $sformatf("ready fell %0d edges after ACK in the dip", edges));
        #20000;
        check(ready === 1'b0 && en === 1'b1, "ready back or en lost during the dip");
        vdda = VDDA_ON;
        wait_ack(1'b1, 40, edges);
        check(ack === 1'b1, "no ACK after the dip");
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 1 || edges == S + 2,
              $sformatf("ready %0d edges after ACK returned, expected %0d or %0d",
                        edges, S + 1, S + 2));

        // enable with VDDA below the trip
        start_case("enable below the trip");
        vdda = 1.9;
        between_edges();
        req = 1'b1;
        wait_ack(1'b1, 200, edges);
        check(ack === 1'b1, "no ACK pulse on enable");
        wait_ack(1'b0, 200, edges);
        check(ack === 1'b0, "ACK stayed high below the trip");
        wait_edges(S + 100);
        check(ready === 1'b0, "ready below the trip");
        vdda = VDDA_ON;
        wait_ready(1'b1, S + 100, edges);
        check(ready === 1'b1, "no ready once VDDA was up");

        // rst_n held and pulsed while req is high
        start_case("rst_n");
        enable_and_settle();
        between_edges();
        rst_n = 1'b0;
        #0.001;
        check(en === 1'b0 && ready === 1'b0, "en or ready still high just after rst_n fell");
        wait_edges(80);
        check(en === 1'b0 && ready === 1'b0, "en or ready rose in reset");
        rst_n = 1'b1;
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 4 || edges == S + 5,
              $sformatf("ready %0d edges after rst_n released, expected %0d or %0d",
                        edges, S + 4, S + 5));
        between_edges();
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        check(ready === 1'b0, "ready survived a 10 ns rst_n pulse");
        wait_ready(1'b1, S + 100, edges);
        check(edges == S + 4 || edges == S + 5,
              $sformatf("ready %0d edges after a 10 ns rst_n pulse", edges));

        // VDDD and req first, then a 1 ms VDDA ramp
        start_case("VDDD first");
        rst_n = 1'b0;
        vdda = 0.0;
        wait_edges(10);
        rst_n = 1'b1;
        wait_edges(10);
        req = 1'b1;
        wait_edges(10);
        check(en === 1'b1 && ack === 1'b0, "en low or ACK high before VDDA");
        repeat (10000) begin
            #100 vdda = vdda + VDDA_ON / 10000;
        end
        check(ack === 1'b1, "no ACK after the ramp");
        wait_ready(1'b1, S + 100, edges);
        check(ready === 1'b1, "no ready after the ramp");
        $display("seq_bench: VDDD first, ready at VDDA %0.3f V on a 1 ms ramp", vdda_at_ready);

        // VDDA first while VDDD is off (rst_n held low), then VDDD, then req
        start_case("VDDA first");
        rst_n = 1'b0;
        vdda = 0.0;
        wait_edges(10);
        repeat (10000) begin
            #100 vdda = vdda + VDDA_ON / 10000;
        end
        check(ack === 1'b0 && en === 1'b0, "ACK or en high without req");
        between_edges();
        rst_n = 1'b1;
        wait_edges(50);
        check(ack === 1'b0 && en === 1'b0 && ready === 1'b0, "outputs high before req");
        enable_and_settle();

        case_name = "end";
        between_edges();
        drop_req();
        $display("seq_bench.settle_cycles: %0d", S);
        $display("seq_bench.checks = %0d", checks);
        $display("seq_bench.failures = %0d", failures);
        $finish(0);
    end

endmodule
