// Power-up offset calibration of the vetfold OTA. After reset the divider
// starts at once and the logic waits 60 clocks with the trim at mid-scale, so
// bias and CMFB settle. A 6-bit successive-approximation search then runs with
// trim_half high, each bit opening with one clock of integrator reset and
// closing with a one-clock comparator strobe. Dropping trim_half after the
// last bit halves the worst residual, and a final integrator reset precedes
// cal_done.

module vetfold_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    output logic [5:0] trim,
    output logic       trim_half,
    output logic       cal_en,
    output logic       int_reset,
    output logic       cmp_clk,
    output logic       clk_half,
    output logic       cal_done
);

    // The wait ends 5.95 us after the ramp, and its last 16 clocks hold the raw
    // offset's eight zero-input cycles, from 4.35 us, at least 0.5 us after
    // start-up at every corner (3.65 us at ss 85 C).
    localparam int WaitClocks    = 60;
    localparam int SettleClocks  = 8;
    localparam int DevelopClocks = 4;
    localparam logic [5:0] MidCode = 6'b100000;

    typedef enum logic [2:0] {
        Waiting,
        Settling,
        Searching,
        Clearing,
        Done
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [5:0] trial_bit;
    logic [5:0] decided;

    // cmp_q high means the residual is still positive, so the bit stays
    assign decided = cmp_q ? trim : (trim & ~trial_bit);

    // clock divider
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clk_half <= 1'b0;
        else
            clk_half <= ~clk_half;
    end

    // sequencer and search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= Waiting;
            count     <= '0;
            trial_bit <= MidCode;
            trim      <= MidCode;
            trim_half <= 1'b1;
            cal_en    <= 1'b0;
            int_reset <= 1'b0;
            cmp_clk   <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                Waiting: begin
                    if (count == WaitClocks - 1) begin
                        state  <= Settling;
                        count  <= '0;
                        cal_en <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                Settling: begin
                    if (count == SettleClocks - 1) begin
                        state     <= Searching;
                        count     <= '0;
                        int_reset <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // count 0 is the reset clock, 1 to DevelopClocks develop, then the strobe
                Searching: begin
                    if (count == 0) begin
                        int_reset <= 1'b0;
                        count     <= count + 1'b1;
                    end else if (count == DevelopClocks) begin
                        cmp_clk <= 1'b1;
                        count   <= count + 1'b1;
                    end else if (count == DevelopClocks + 1) begin
                        cmp_clk   <= 1'b0;
                        int_reset <= 1'b1;
                        count     <= '0;
                        if (trial_bit[0]) begin
                            state     <= Clearing;
                            trim      <= decided;
                            trim_half <= 1'b0;
                        end else begin
                            trial_bit <= trial_bit >> 1;
                            trim      <= decided | (trial_bit >> 1);
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                Clearing: begin
                    state     <= Done;
                    int_reset <= 1'b0;
                    cal_en    <= 1'b0;
                    cal_done  <= 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
