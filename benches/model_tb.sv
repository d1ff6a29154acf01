// Model output against temperature

`timescale 1ns / 1ps

module model_tb;

    iref_model model ();

    string params;
    string out;
    real   vdd;
    int    code;
    int    file;

    initial begin
        // Read the run's settings
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_tb: no +params=");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out=");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_tb: no +vdd=");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_tb: no +code=");

        // Load the parameters of the corner
        model.load(params);
        $display("model_tb: N %.5f, gain %.5f at code %0d, %0d x %0d points",
                 model.ratio, model.gain(code[5:0]), code, model.temp_count, model.vdd_count);

        // Write the output every half degree
        file = $fopen(out, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", out);
        for (int half = -40; half <= 170; half++)
            $fdisplay(file, "%.1f %.9e", half / 2.0, model.iout(half / 2.0, vdd, code[5:0]));
        $fclose(file);

        $display("model_tb: %.4f uA at 27 C and %.2f V", model.iout(27.0, vdd, code[5:0]) * 1e6, vdd);
        $finish;
    end

endmodule
