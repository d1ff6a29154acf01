// Power-up trim search

module iref_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       ramp_rst,
    output logic       cal_en,
    output logic       done
);

    localparam int WAIT_CLOCKS = 32;
    localparam int BIT_CLOCKS  = 6;

    typedef enum logic [1:0] {WAIT, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [4:0] count;
    logic [2:0] step;
    logic [2:0] bit_index;
    logic       cmp_meta;
    logic       cmp_sync;

    // Synchronise the comparator
    // The decision at edge 6 of a bit reads cmp_sync, which then holds CMP as
    // it was at edge 4, two periods after the ramp's release at edge 2.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // Sequence the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT;
            count     <= '0;
            step      <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            ramp_rst  <= 1'b1;
            cal_en    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    cal_en <= 1'b1;
                    if (count == 5'(WAIT_CLOCKS - 1)) begin
                        state <= SEARCH;
                        step  <= '0;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                SEARCH: begin
                    if (step == 3'd1)
                        ramp_rst <= 1'b0;

                    if (step == 3'(BIT_CLOCKS - 1)) begin
                        step     <= '0;
                        ramp_rst <= 1'b1;
                        code[bit_index] <= ~cmp_sync;
                        if (bit_index == 3'd0) begin
                            state  <= FINISHED;
                            cal_en <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        step <= step + 3'd1;
                    end
                end

                default: begin
                    ramp_rst <= 1'b1;
                    cal_en   <= 1'b0;
                    done     <= 1'b1;
                end
            endcase
        end
    end

endmodule
