// Ramp and comparator models

`timescale 1ns / 1ps

// The ramp is piecewise linear: each change of its inputs starts a new
// segment, given by its start time, its start level and its slope.
module iref_ramp (
    input  logic ramp_rst,
    input  real  current,      // A
    input  real  capacitance,  // F
    output real  start_ns,
    output real  start_level,  // V
    output real  slope         // V/ns
);

    initial begin
        start_ns    = 0.0;
        start_level = 0.0;
        slope       = 0.0;
    end

    function automatic real level(input real time_ns);
        level = start_level + slope * (time_ns - start_ns);
    endfunction

    // Start a segment on every input change
    // Held at 0 V while RAMP_RST is high, or while it is unknown.
    always @(ramp_rst or current or capacitance) begin
        real now;
        now = $realtime;
        if (ramp_rst !== 1'b0) begin
            start_level = 0.0;
            start_ns    = now;
            slope       = 0.0;
        end else begin
            start_level = level(now);
            start_ns    = now;
            slope       = capacitance > 0.0 ? current / capacitance * 1.0e-9 : 0.0;
        end
    end

endmodule

// CMP rises a delay after the ramp passes the reference plus the offset, and
// falls as soon as the ramp is below it again.
module iref_comparator (
    input  real  reference,    // V
    input  real  offset,       // V
    input  real  delay_ns,
    input  real  start_ns,
    input  real  start_level,  // V
    input  real  slope,        // V/ns
    output logic cmp
);

    event update;
    real  cross_ns = -1.0;

    initial cmp = 1'b0;

    always @(reference or offset or delay_ns or start_ns or start_level or slope)
        -> update;

    // Follow the segments of the ramp
    // A segment that starts above the threshold keeps the crossing time of
    // the one before, so a segment change within the delay does not restart it.
    always begin
        real threshold;
        real wait_ns;

        threshold = reference + offset;
        if (start_level < threshold) begin
            cmp = 1'b0;
            cross_ns = slope > 0.0 ? start_ns + (threshold - start_level) / slope : -1.0;
        end else if (cross_ns < 0.0 || cross_ns > start_ns) begin
            cross_ns = start_ns;
        end

        if (cross_ns >= 0.0 && cmp !== 1'b1) begin
            wait_ns = cross_ns + delay_ns - $realtime;
            if (wait_ns < 0.0) wait_ns = 0.0;
            fork : rise
                begin
                    #(wait_ns) cmp = 1'b1;
                    @(update);
                end
                @(update);
            join_any
            disable rise;
        end else begin
            @(update);
        end
    end

endmodule
