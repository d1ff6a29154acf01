// Self-checking testbench of the trim search

`timescale 1ns / 1ps

module tb_iref_logic;

    localparam real PERIOD_NS    = 1000.0;
    localparam real WINDOW_NS    = 2.0 * PERIOD_NS;
    localparam real VREF         = 0.6;
    localparam real INPUT_UNITS  = 20.0;
    localparam int  DONE_LIMIT   = 300;
    localparam string BASE_FILE  = "tb_iref_logic_base.txt";
    localparam string CASE_FILE  = "tb_iref_logic_case.txt";

    // Corners of the MIM capacitance
    localparam real CAP_TT   = 16.7e-12;
    localparam real CAP_FF   = 14.8e-12;
    localparam real CAP_SS   = 18.8e-12;

    // Targets, in units of Id / 20
    // Each keeps its six thresholds (offset -12, 0, +12 mV, delay 0 and 25 ns)
    // at least 0.12 units from a code, so no search ends on a tie.
    real targets    [6]  = '{49.69, 60.62, 75.27, 89.45, 100.49, 106.31};
    real offsets    [3]  = '{-0.012, 0.0, 0.012};
    real delays     [2]  = '{0.0, 25.0};
    int  boundaries [12] = '{0, 1, 2, 4, 8, 16, 32, 48, 56, 60, 62, 63};

    // Corners: capacitance, temperature and supply
    string corner_names [3] = '{"ff_hot", "tt", "ss_cold"};
    real   corner_caps  [3] = '{CAP_FF, CAP_TT, CAP_SS};
    real   corner_temps [3] = '{85.0, 27.0, -20.0};
    real   corner_vdds  [3] = '{1.98, 1.8, 1.62};

    // Grid of the parameter tables
    real table_temps [4] = '{-40.0, 27.0, 85.0, 125.0};
    real table_vdds  [3] = '{1.62, 1.8, 1.98};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       ramp_rst;
    logic       cal_en;
    logic       done;

    real capacitance = CAP_TT;
    real offset      = 0.0;
    real delay_ns    = 0.0;
    real reference   = VREF;
    real temp        = 27.0;
    real vdd         = 1.8;
    real current     = 0.0;
    int  case_number = 0;

    real start_ns;
    real start_level;
    real slope;

    int passes = 0;
    int failures = 0;
    bit covered [64];

    iref_model model ();

    iref_sar dut (.*);

    iref_ramp ramp (
        .ramp_rst    (ramp_rst),
        .current     (current),
        .capacitance (capacitance),
        .start_ns    (start_ns),
        .start_level (start_level),
        .slope       (slope)
    );

    iref_comparator comparator (
        .reference   (reference),
        .offset      (offset),
        .delay_ns    (delay_ns),
        .start_ns    (start_ns),
        .start_level (start_level),
        .slope       (slope),
        .cmp         (cmp)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Feed the ramp from the model
    always @(code or case_number)
        current = model.iout(temp, vdd, code);

    // Write a parameter table, scaled in current
    // The sources follow temperature and supply linearly, and N = 1.1 as in
    // the subtracter, so Id = I1 - 1.1 x I2 is about 1.4 uA at 27 C.
    task automatic write_table(input string path, input real scale);
        int  file;
        real i1, i2;
        begin
            file = $fopen(path, "w");
            if (file == 0) $fatal(1, "cannot write %s", path);
            $fwrite(file, "iref_model parameters written by tb_iref_logic, currents scaled by %.9f\n",
                    scale);
            $fwrite(file, "1.1\n1.0\n1.0 1.0 1.0 1.0 1.0 1.0\n4 3\n");
            foreach (table_temps[t])
                foreach (table_vdds[v]) begin
                    i1 = scale * 3.20e-6 * (1.0 - 0.0040 * (table_temps[t] - 27.0))
                                         * (1.0 + 0.004 * (table_vdds[v] - 1.8));
                    i2 = scale * 1.65e-6 * (1.0 - 0.0046 * (table_temps[t] - 27.0))
                                         * (1.0 + 0.006 * (table_vdds[v] - 1.8));
                    $fwrite(file, "%.3f %.3f %.12e %.12e\n", table_temps[t], table_vdds[v], i1, i2);
                end
            $fclose(file);
        end
    endtask

    // Predict the final code from the ramp and the comparator
    // A bit is kept when its ramp, delayed by the comparator, is still below
    // the threshold two periods after the release. The code is the largest
    // one kept, or 0 when none is.
    function automatic int predict();
        int best;
        best = 0;
        for (int c = 0; c < 64; c++)
            if (model.iout(temp, vdd, 6'(c)) * (WINDOW_NS - delay_ns) * 1.0e-9 / capacitance
                < reference + offset)
                best = c;
        predict = best;
    endfunction

    // Measure how far the nearest ramp lies from the threshold at capture
    function automatic real margin_mv();
        real voltage, nearest;
        nearest = 1.0e9;
        for (int c = 0; c < 64; c++) begin
            voltage = model.iout(temp, vdd, 6'(c)) * (WINDOW_NS - delay_ns) * 1.0e-9 / capacitance;
            if ((voltage - reference - offset) ** 2 < nearest ** 2)
                nearest = voltage - reference - offset;
        end
        margin_mv = 1.0e3 * (nearest < 0.0 ? -nearest : nearest);
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passes++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Run one search and check it
    // The target is C x 0.6 V / 2 us in units of Id / 20, which sets the
    // scale of the currents at the case's temperature and supply.
    task automatic run_case(input string name, input real target_units, input real cap,
                            input real offset_v, input real delay, input real case_temp,
                            input real case_vdd, output int final_code);
        real id_wanted, scale;
        int  expected, clocks;
        begin
            @(negedge clk);
            rst_n = 1'b0;
            capacitance = cap;
            offset = offset_v;
            delay_ns = delay;
            temp = case_temp;
            vdd = case_vdd;

            // Scale the currents to the target
            model.load(BASE_FILE);
            id_wanted = INPUT_UNITS * cap * VREF / (WINDOW_NS * 1.0e-9) / target_units;
            scale = id_wanted / model.idiff(temp, vdd);
            write_table(CASE_FILE, scale);
            model.load(CASE_FILE);
            case_number++;
            expected = predict();
            covered[expected] = 1'b1;

            // Release reset and count clocks to DONE
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            clocks = 0;
            while (done !== 1'b1 && clocks < DONE_LIMIT + 10) begin
                @(posedge clk);
                clocks++;
                #1;
            end

            final_code = code;
            check($sformatf("%s code", name), code === 6'(expected),
                  $sformatf("code %0d, predicted %0d, nearest ramp %.2f mV from threshold",
                            code, expected, margin_mv()));
            check($sformatf("%s done", name), done === 1'b1 && clocks <= DONE_LIMIT,
                  $sformatf("DONE after %0d clocks", clocks));
        end
    endtask

    initial begin
        int  final_code;
        int  uncovered;
        real ratio;

        $display("Running the logic testbench of iref_sar");
        write_table(BASE_FILE, 1.0);

        // Sweep the threshold across the trim range
        // Each threshold lies halfway between two codes, with offset and
        // delay at zero, so the threshold equals the target.
        for (int k = -1; k <= 64; k++)
            run_case($sformatf("sweep %0d", k), 48.0 + k + 0.5, CAP_TT, 0.0, 0.0, 27.0, 1.8,
                     final_code);

        // Place the threshold 0.02 units either side of a code
        // The ramp of that code then lands 0.1 to 0.3 mV from the threshold.
        ratio = (VREF + 0.012) / VREF * WINDOW_NS / (WINDOW_NS - 25.0);
        foreach (boundaries[index]) begin
            int c;
            c = boundaries[index];
            run_case($sformatf("code %0d boundary above", c), 48.0 + c + 0.02,
                     CAP_TT, 0.0, 0.0, 27.0, 1.8, final_code);
            run_case($sformatf("code %0d boundary below", c), 48.0 + c - 0.02,
                     CAP_TT, 0.0, 0.0, 27.0, 1.8, final_code);
            run_case($sformatf("code %0d boundary above, ss_cold +12 mV 25 ns", c),
                     (48.0 + c + 0.02) / ratio, CAP_SS, 0.012, 25.0, -20.0, 1.62, final_code);
            run_case($sformatf("code %0d boundary below, ss_cold +12 mV 25 ns", c),
                     (48.0 + c - 0.02) / ratio, CAP_SS, 0.012, 25.0, -20.0, 1.62, final_code);
        end

        // Cross the capacitance corners with offset and delay
        foreach (corner_names[corner])
            foreach (offsets[o])
                foreach (delays[d])
                    foreach (targets[t])
                        run_case($sformatf("%s %+.0f mV %.0f ns target %.2f", corner_names[corner],
                                           1.0e3 * offsets[o], delays[d], targets[t]),
                                 targets[t], corner_caps[corner], offsets[o], delays[d],
                                 corner_temps[corner], corner_vdds[corner], final_code);

        // Check the case of the design review
        // With 25 ns and +6 mV the threshold is 1.0228 times the target, so
        // the search ends on code 54 and not on 52, the code nearest the target.
        run_case("review 100.49 units +6 mV 25 ns", 100.49, CAP_TT, 0.006, 25.0, 27.0, 1.8,
                 final_code);
        check("review ends on code 54", final_code == 54, $sformatf("code %0d", final_code));

        // Check that the predictions covered every code
        uncovered = 0;
        foreach (covered[c])
            if (!covered[c]) uncovered++;
        check("coverage of the trim range", uncovered == 0,
              $sformatf("%0d of 64 codes never predicted", uncovered));

        $display("passes = %0d", passes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
