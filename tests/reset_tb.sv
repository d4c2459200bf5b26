// Reset test of vetfold_cal alone. From power-up, with every output unknown,
// rst_n falls mid-cycle while the clock runs and cmp_q is unknown. After the
// release the logic runs its start-up wait and the whole search. cmp_q stays
// unknown until the first strobe, as a comparator that has never been
// strobed, and then toggles every clock. Every output bit that is unknown
// (x or z) at a sample counts, from 1 ns after rst_n fell to past cal_done.
// Ends with one line "unknown_outputs = N".
`timescale 1ns / 1ps

module reset_tb;

    localparam real ClockPeriod   = 100.0;
    localparam int  PowerUpClocks = 3;
    localparam int  ResetClocks   = 3;
    localparam int  CalClocks     = 105;
    localparam int  AfterClocks   = 20;
    localparam int  OutputBits    = 12;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q;
    logic [5:0] trim;
    logic       trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done;

    vetfold_cal dut (.*);

    always #(ClockPeriod / 2) clk = ~clk;

    int unknown = 0;
    int samples = 0;
    int done_seen = 0;

    function automatic int unknown_bits();
        logic [OutputBits - 1:0] bits;
        int n;
        bits = {trim, trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done};
        n = 0;
        for (int i = 0; i < OutputBits; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                n++;
        return n;
    endfunction

    task automatic sample();
        unknown += unknown_bits();
        samples++;
        if (cal_done === 1'b1)
            done_seen = 1;
    endtask

    // comparator, unknown until its first strobe
    logic strobed = 1'b0;
    always @(posedge cmp_clk)
        strobed <= 1'b1;
    always @(negedge clk)
        if (strobed)
            cmp_q <= (cmp_q === 1'b1) ? 1'b0 : 1'b1;

    // samples at both edges, once sampling has begun
    logic sampling = 1'b0;
    always @(posedge clk)
        if (sampling)
            #1 sample();
    always @(negedge clk)
        if (sampling)
            sample();

    initial begin
        int powered;

        // power-up: rst_n and cmp_q unknown, clock running
        rst_n = 1'bx;
        cmp_q = 1'bx;
        repeat (PowerUpClocks) @(posedge clk);
        powered = unknown_bits();
        $display("power-up: %0d of %0d output bits unknown before reset", powered, OutputBits);

        // asynchronous reset between two edges
        #(0.3 * ClockPeriod) rst_n = 1'b0;
        #1 sample();
        sampling = 1'b1;
        repeat (ResetClocks) @(posedge clk);

        // release, then the wait and the whole search
        #(0.3 * ClockPeriod) rst_n = 1'b1;
        repeat (CalClocks + AfterClocks) @(posedge clk);
        sampling = 1'b0;

        $display("%0d samples, %0d unknown output bits", samples, unknown);
        if (!done_seen)
            $display("FAIL: cal_done never rose, so the calibration was not sampled whole");
        else
            $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
