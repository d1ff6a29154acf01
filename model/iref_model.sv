// Real-number model of the reference output

`timescale 1ns / 1ps

module iref_model;

    localparam int MAX_POINTS = 512;
    localparam real BASE_UNITS = 48.0;
    localparam real INPUT_UNITS = 20.0;

    // Parameters taken from block simulations at one corner
    real ratio;                   // N of the subtracter, from Id = I1 - N x I2
    real base_weight;             // gain of the 48 fixed units, in units
    real bit_weight [6];          // gain of each trim bit, in units of its nominal 2^b
    int  temp_count;
    int  vdd_count;
    real grid_temp [MAX_POINTS];  // temperature of each table point, C
    real grid_vdd  [MAX_POINTS];  // supply of each table point, V
    real table_i1  [MAX_POINTS];  // lntc4 current, A
    real table_i2  [MAX_POINTS];  // lntc5 current, A

    // Read a parameter file written by the model bench
    // Its first line is a title, then N, the base weight, the six bit weights
    // from bit 0, the two grid sizes and one line of T, VDD, I1, I2 a point,
    // temperature outer and supply inner.
    task automatic load(input string path);
        int  file;
        int  count;
        string title;
        begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "iref_model: cannot open %s", path);
            count = $fgets(title, file);
            count = $fscanf(file, "%f", ratio);
            count += $fscanf(file, "%f", base_weight);
            for (int b = 0; b < 6; b++)
                count += $fscanf(file, "%f", bit_weight[b]);
            count += $fscanf(file, "%d %d", temp_count, vdd_count);
            if (count != 10 || temp_count < 2 || vdd_count < 1 ||
                temp_count * vdd_count > MAX_POINTS)
                $fatal(1, "iref_model: bad header in %s", path);
            for (int p = 0; p < temp_count * vdd_count; p++) begin
                count = $fscanf(file, "%f %f %f %f",
                                grid_temp[p], grid_vdd[p], table_i1[p], table_i2[p]);
                if (count != 4) $fatal(1, "iref_model: point %0d missing in %s", p, path);
            end
            $fclose(file);
        end
    endtask

    // Interpolate one table linearly in temperature and supply
    function automatic real lookup(input int which, input real temp, input real vdd);
        int  t, v;
        real ft, fv, corner00, corner01, corner10, corner11;
        begin
            t = 0;
            while (t < temp_count - 2 && temp > grid_temp[(t + 1) * vdd_count]) t++;
            ft = (temp - grid_temp[t * vdd_count]) /
                 (grid_temp[(t + 1) * vdd_count] - grid_temp[t * vdd_count]);

            v = 0;
            fv = 0.0;
            if (vdd_count > 1) begin
                while (v < vdd_count - 2 && vdd > grid_vdd[v + 1]) v++;
                fv = (vdd - grid_vdd[v]) / (grid_vdd[v + 1] - grid_vdd[v]);
            end

            corner00 = point(which, t * vdd_count + v);
            corner10 = point(which, (t + 1) * vdd_count + v);
            corner01 = vdd_count > 1 ? point(which, t * vdd_count + v + 1) : corner00;
            corner11 = vdd_count > 1 ? point(which, (t + 1) * vdd_count + v + 1) : corner10;
            lookup = (1.0 - ft) * ((1.0 - fv) * corner00 + fv * corner01)
                   + ft * ((1.0 - fv) * corner10 + fv * corner11);
        end
    endfunction

    function automatic real point(input int which, input int index);
        point = which == 1 ? table_i1[index] : table_i2[index];
    endfunction

    // Source currents
    function automatic real i1(input real temp, input real vdd);
        i1 = lookup(1, temp, vdd);
    endfunction

    function automatic real i2(input real temp, input real vdd);
        i2 = lookup(2, temp, vdd);
    endfunction

    // Subtracter output, Id = I1 - N x I2
    function automatic real idiff(input real temp, input real vdd);
        idiff = i1(temp, vdd) - ratio * i2(temp, vdd);
    endfunction

    // Trim mirror gain, (48 + code) / 20 with each unit weighted
    function automatic real gain(input logic [5:0] code);
        real units;
        begin
            units = BASE_UNITS * base_weight;
            for (int b = 0; b < 6; b++)
                if (code[b]) units += (2.0 ** b) * bit_weight[b];
            gain = units / INPUT_UNITS;
        end
    endfunction

    // Output current, IOUT = (48 + code) / 20 x (I1 - N x I2)
    function automatic real iout(input real temp, input real vdd, input logic [5:0] code);
        iout = gain(code) * idiff(temp, vdd);
    endfunction

endmodule
