// Directed test of the trim search

`timescale 1ns / 1ps

module tb_iref_sar;

    localparam real PERIOD_NS = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       ramp_rst;
    logic       cal_en;
    logic       done;

    int passes = 0;
    int failures = 0;

    // Comparator stand-in: the ramp crosses at a time set by the mode
    // mode 0: fixed delay, mode 1: charge time of a current (48 + code) units
    int  mode = 0;
    real fixed_delay_ns = 1900.0;
    int  target_code = 0;
    real release_time = 0.0;

    iref_sar dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(negedge ramp_rst) release_time = $realtime;

    always @(posedge ramp_rst or negedge rst_n) cmp <= 1'b0;

    always begin
        real delay_ns;
        @(negedge ramp_rst);
        if (mode == 0)
            delay_ns = fixed_delay_ns;
        else
            delay_ns = 2000.0 * (48.0 + target_code + 0.5) / (48.0 + code);
        fork : crossing
            begin
                #(delay_ns) cmp <= 1'b1;
            end
            begin
                @(posedge ramp_rst or negedge rst_n);
            end
        join_any
        disable crossing;
    end

    task automatic check(input string name, input logic ok);
        if (ok) begin
            passes++;
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s (code %0d, ramp_rst %b, cal_en %b, done %b)", name, code, ramp_rst, cal_en, done);
        end
    endtask

    // Release reset and count clocks to DONE
    task automatic run_search(output int clocks);
        clocks = 0;
        @(negedge clk);
        rst_n = 1'b1;
        while (!done && clocks < 200) begin
            @(posedge clk);
            clocks++;
            #1;
        end
    endtask

    task automatic reset_search();
        @(negedge clk);
        rst_n = 1'b0;
        #(3 * PERIOD_NS);
    endtask

    initial begin
        int  clocks;
        real release_to_capture;
        int  targets [4];

        $display("Running the directed test of iref_sar");

        // Check the reset state
        #(2.5 * PERIOD_NS);
        check("reset state", code == 6'd32 && ramp_rst && !cal_en && !done);

        // Check a crossing 1.9 us after release clears every bit
        mode = 0;
        fixed_delay_ns = 1900.0;
        run_search(clocks);
        check("crossing at 1.9 us clears every bit", done && code == 6'd0);
        check("done after 68 clocks", clocks == 68);
        check("comparator off when done", !cal_en && ramp_rst);

        // Check a crossing 2.1 us after release keeps every bit
        reset_search();
        fixed_delay_ns = 2100.0;
        run_search(clocks);
        check("crossing at 2.1 us keeps every bit", done && code == 6'd63);

        // Check the search lands on the code whose current is just below target
        mode = 1;
        targets = '{4, 32, 37, 59};
        foreach (targets[index]) begin
            reset_search();
            target_code = targets[index];
            run_search(clocks);
            check($sformatf("search lands on code %0d", targets[index]), done && code == 6'(targets[index]));
        end

        // Check the window from release to capture is two periods
        reset_search();
        target_code = 21;
        rst_n = 1'b1;
        @(negedge ramp_rst);
        release_to_capture = $realtime;
        repeat (2) @(posedge clk);
        release_to_capture = $realtime - release_to_capture;
        check("capture two periods after release",
              release_to_capture > 1.99 * PERIOD_NS && release_to_capture < 2.01 * PERIOD_NS);
        check("calibration enabled during the search", cal_en && !done);

        // Check a reset in mid-search restarts the sequence
        repeat (10) @(posedge clk);
        #1;
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("reset in mid-search restores the reset state", code == 6'd32 && ramp_rst && !cal_en && !done);
        #(3 * PERIOD_NS);
        run_search(clocks);
        check("search after a mid-search reset lands on code 21", done && code == 6'd21);
        check("search after a mid-search reset takes 68 clocks", clocks == 68);

        $display("sar: %0d passed, %0d failed", passes, failures);
        if (failures != 0)
            $fatal(1, "directed test of iref_sar failed");
        $finish;
    end

endmodule
