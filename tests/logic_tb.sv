// Self-checking bench of vetfold_cal around the real-number model of the
// integrator. The logic's phases, trim and int_reset drive the model, and the
// model's comparator drives the logic. Each case is one calibration from reset
// with a fixed raw offset vos, given in DAC units (v_unit, read from the model).
// Ends with one line "failures = N".
`timescale 1ns / 1ps

module logic_tb;

    `include "calibration_clocks.svh"
    // A run that has failed this often stops, since more cases add nothing.
    localparam int  StopFailures  = PrintLimit;

    // Model step. At 0.16 ns every strobe's vod of a run through all 63
    // levels agreed with the model's own 0.1 ns within 6 uV (1e-5 units), at
    // two thirds of the CPU time. RK4 holds a real pole p while p dt < 2.79.
    // The model's fastest poles, the transfer switch into Cs while cal_en is
    // low and the int_reset short, give 2.4 at its present values, and the
    // bench fails above 2.7, since the model is still being tuned.
    localparam real ModelStep   = 0.16;
    localparam real StableLimit = 2.7;

    // Offsets sit 0.1 units either side of each decision level. The model's
    // own decision error, its memory of the previous trial after one clock of
    // int_reset, stayed below 0.0004 units, so 0.1 units leaves 250 times
    // that while the model is tuned. The residual bound is one unit plus 0.01.
    localparam real LevelMargin    = 0.1;
    localparam real ResidualMargin = 0.01;
    localparam real FarOffset      = 1000.0;
    // both sides of 63 levels, four beyond the ends, one after an abort
    localparam int  Cases          = 2 * 63 + 4 + 1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q;
    logic [5:0] trim;
    logic       trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done;
    logic       phi1, phi2;
    real        vos = 0.0;
    real        vod;

    vetfold_cal cal (.*);

    vetfold_int #(.dt(ModelStep)) model (
        .clk_half  (clk_half),
        .cal_en    (cal_en),
        .int_reset (int_reset),
        .cmp_clk   (cmp_clk),
        .trim      (trim),
        .trim_half (trim_half),
        .vin       (0.0),
        .vos       (vos),
        .phi1      (phi1),
        .phi2      (phi2),
        .cmp_q     (cmp_q),
        .vod       (vod)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // offsets in units
    real unit;
    real offset = 0.0;

    function automatic real trim_units(logic [5:0] code, logic half);
        return 2.0 * real'(code) - 63.0 - (half ? 1.0 : 0.0);
    endfunction

    // The search keeps a trial while the offset lies above it, so the ideal
    // code is the largest one below u = offset / 2 + 32, held within 0 to 63.
    function automatic int ideal_code(real units);
        real u;
        u = units / 2.0 + 32.0;
        if (u <= 0.0)
            return 0;
        if (u > 64.0)
            return 63;
        return int'($ceil(u)) - 1;
    endfunction

    // sequence monitor, from the project's root
    `include "calibration_monitor.svh"

    // failure report
    int failures = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL: offset %0.2f units, clock %0d: %s", offset, clocks, what);
    endtask

    // An unstable model step shows first in the strobed vod.
    always @(negedge clk)
        if (rst_n === 1'b1 && cmp_clk === 1'b1 && vod != vod)
            fail("model output is not a number");

    // reset for one clock, from mid-cycle
    task automatic start(real units);
        @(posedge clk);
        #(ClockPeriod / 10);
        offset = units;
        vos = units * unit;
        rst_n = 1'b0;
        #1 check_reset_values("1 ns after rst_n fell");
        @(negedge clk);
        #(ClockPeriod / 10) rst_n = 1'b1;
    endtask

    // final code, saturation and residual
    task automatic check_result();
        real   left;
        int    want;
        string where;
        left = offset - trim_units(trim, trim_half);
        want = ideal_code(offset);
        where = "";
        if (offset > 64.0)
            where = " above the range";
        else if (offset <= -64.0)
            where = " below the range";
        if (trim !== want[5:0])
            fail($sformatf("code %0d, expected %0d%s", trim, want, where));
        if (offset > -64.0 && offset <= 64.0 && (left > 1.0 + ResidualMargin || left < -1.0 - ResidualMargin))
            fail($sformatf("residual %0.3f units at code %0d", left, trim));
    endtask

    // one whole calibration from reset
    int runs = 0;

    task automatic calibrate(real units);
        start(units);
        fork : run
            wait (cal_done === 1'b1);
            begin
                repeat (TimeoutClocks) @(posedge clk);
                fail("cal_done never rose");
            end
        join_any
        disable run;
        // outputs held after cal_done
        repeat (2) @(negedge clk);
        check_result();
        runs++;
    endtask

    // reset asserted in the middle of the search, between two edges
    task automatic abort(real units, int strobe);
        start(units);
        repeat (strobe) @(posedge cmp_clk);
        #(0.3 * ClockPeriod);
        if (cmp_clk !== 1'b1 || clk_half !== 1'b1 || trim === 6'd32)
            fail("abort not reached mid-search with cmp_clk and clk_half high");
        rst_n = 1'b0;
        #1 check_reset_values("1 ns after rst_n fell mid-search");
    endtask

    // the model's fastest poles against its step
    task automatic check_model_step();
        real cx, cy, det, transfer, shorted, fastest;
        cx = model.c_in + model.c_sum;
        cy = model.cl + model.c_b;
        det = (model.ci + cx) * (model.ci + cy) - model.ci * model.ci;
        transfer = ((model.ci + cy) / det + 1.0 / model.cs) / model.r_transfer;
        shorted = 2.0 * (model.ci + cx) / (det * model.r_reset);
        fastest = model.p_fold;
        if (transfer > fastest)
            fastest = transfer;
        if (shorted > fastest)
            fastest = shorted;
        if (fastest * model.dt * 1e-9 > StableLimit)
            fail($sformatf("model step %0.3f ns too coarse, fastest pole times step %0.2f",
                           model.dt, fastest * model.dt * 1e-9));
    endtask

    int limit, level;

    // room for another calibration
    function automatic bit more();
        return runs < limit && failures < StopFailures;
    endfunction

    initial begin
        unit = model.v_unit;
        // a shorter run for quick checks, all cases by default
        if (!$value$plusargs("cases=%d", limit))
            limit = Cases;
        check_model_step();

        // Each side of every decision level, 2 k - 64 units for k = 1 to 63,
        // which also spans the whole trim range
        for (level = 1; level <= 63 && more(); level++) begin
            calibrate(2.0 * level - 64.0 - LevelMargin);
            if (more())
                calibrate(2.0 * level - 64.0 + LevelMargin);
        end

        // beyond both ends
        if (more()) calibrate(-64.0 - LevelMargin);
        if (more()) calibrate(64.0 + LevelMargin);
        if (more()) calibrate(-FarOffset);
        if (more()) calibrate(FarOffset);

        // reset at the third strobe, then a whole calibration from reset
        if (more()) begin
            abort(-20.0 - LevelMargin, 3);
            calibrate(21.0 + LevelMargin);
        end

        if (failures >= StopFailures)
            $display("FAIL: stopped after %0d calibrations at %0d failures", runs, failures);
        else if (limit >= Cases && runs != Cases)
            fail($sformatf("%0d calibrations, not %0d", runs, Cases));
        if (failures > PrintLimit)
            $display("FAIL: %0d more failures not printed", failures - PrintLimit);
        $display("%0d calibrations, offsets in units of %0.4f mV", runs, unit * 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
