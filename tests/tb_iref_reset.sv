// Reset test of the trim search

`timescale 1ns / 1ps

module tb_iref_reset;

    localparam real PERIOD_NS  = 1000.0;
    localparam int  DONE_LIMIT = 300;
    localparam int  AFTER_DONE = 10;

    logic       clk = 1'b0;
    logic       clk_enable = 1'b1;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       ramp_rst;
    logic       cal_en;
    logic       done;

    int cmp_mode = 0;
    int unknown_outputs = 0;
    int checked_edges = 0;

    string cmp_names [4] = '{"held 0", "held 1", "toggling", "toggling each clock"};

    iref_sar dut (.*);

    always #(PERIOD_NS / 2.0) if (clk_enable) clk = ~clk;

    // Drive CMP
    // The slow toggle runs at 0.7 us, unrelated to the clock, and the fast
    // one follows each falling clock edge.
    always #700.0 if (cmp_mode == 2) cmp = ~cmp;
    always @(negedge clk) if (cmp_mode == 3) cmp = ~cmp;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [8:0] outputs;
        int count;
        outputs = {code, ramp_rst, cal_en, done};
        count = 0;
        foreach (outputs[b])
            if ($isunknown(outputs[b])) count++;
        return count;
    endfunction

    task automatic sample(input string where);
        int count;
        count = unknown_bits();
        checked_edges++;
        if (count != 0) begin
            unknown_outputs += count;
            $display("unknown output bits %0d %s at %0t ns: code %b, ramp_rst %b, cal_en %b, done %b",
                     count, where, $time, code, ramp_rst, cal_en, done);
        end
    endtask

    // Follow the search from the reset release
    // Outputs are sampled 1 ns after every clock edge, up to AFTER_DONE
    // clocks past DONE.
    task automatic follow(input string where, output int clocks);
        clocks = 0;
        while (done !== 1'b1 && clocks < DONE_LIMIT) begin
            @(clk);
            #1 sample(where);
            if (clk) clocks++;
        end
        if (done !== 1'b1)
            $fatal(1, "no DONE within %0d clocks of the reset release", DONE_LIMIT);
        repeat (2 * AFTER_DONE) begin
            @(clk);
            #1 sample("after DONE");
        end
    endtask

    // Hold reset, release it and follow the search
    task automatic run(input int mode, input int reset_clocks, input bit release_high,
                       input bit clock_stopped);
        int    clocks;
        int    edges_before;
        int    unknown_before;
        string description;
        begin
            edges_before = checked_edges;
            unknown_before = unknown_outputs;
            cmp_mode = mode;
            if (mode == 0) cmp = 1'b0;
            if (mode == 1) cmp = 1'b1;

            // Assert reset between edges
            @(negedge clk);
            #200;
            rst_n = 1'b0;
            #1 sample("at reset");

            // Hold it, with the clock stopped if asked
            if (clock_stopped) begin
                @(negedge clk);
                clk_enable = 1'b0;
                repeat (reset_clocks) #(PERIOD_NS) sample("during reset, clock stopped");
                clk_enable = 1'b1;
            end else begin
                repeat (2 * reset_clocks) begin
                    @(clk);
                    #1 sample("during reset");
                end
            end

            // Release in the chosen clock phase
            if (release_high) @(posedge clk);
            else @(negedge clk);
            #250;
            rst_n = 1'b1;
            follow("after release", clocks);

            description = $sformatf("cmp %s, %0d-clock reset", cmp_names[mode], reset_clocks);
            if (clock_stopped) description = {description, " with the clock stopped"};
            if (release_high) description = {description, ", released with the clock high"};
            else description = {description, ", released with the clock low"};
            $display("%s %s: DONE after %0d clocks, %0d edges checked, %0d unknown output bits",
                     unknown_outputs == unknown_before ? "PASS" : "FAIL", description, clocks,
                     checked_edges - edges_before, unknown_outputs - unknown_before);
        end
    endtask

    initial begin
        int clocks;

        $display("Running the reset test of iref_sar");

        // Check the power-up reset before the first clock edge
        rst_n = 1'b0;
        #1 sample("at power-up");
        repeat (4) begin
            @(clk);
            #1 sample("during power-up reset");
        end
        @(negedge clk);
        #250;
        rst_n = 1'b1;
        follow("after power-up release", clocks);
        $display("%s power-up, 2-clock reset: DONE after %0d clocks, %0d edges checked, %0d unknown output bits",
                 unknown_outputs == 0 ? "PASS" : "FAIL", clocks, checked_edges, unknown_outputs);

        // Cover every CMP drive, reset length and release phase
        for (int mode = 0; mode < 4; mode++)
            for (int length = 1; length <= 5; length += 4)
                for (int phase = 0; phase < 2; phase++)
                    run(mode, length, phase[0], 1'b0);

        // Reset with the clock stopped
        for (int mode = 0; mode < 4; mode++)
            run(mode, 3, 1'b0, 1'b1);

        // Reset in mid-search
        cmp_mode = 2;
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (80) begin
            @(clk);
            #1 sample("before a mid-search reset");
        end
        run(2, 2, 1'b1, 1'b0);

        $display("checked edges %0d", checked_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
