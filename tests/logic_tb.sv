// Self-checking bench of vetfold_cal around the real-number model of the
// integrator. The logic's phases, trim and int_reset drive the model, and the
// model's comparator drives the logic. Each case is one calibration from reset
// with a fixed raw offset vos, given in DAC units (v_unit, read from the model).
// Ends with one line "failures = N".
`timescale 1ns / 1ps

module logic_tb;

    localparam real ClockPeriod   = 100.0;
    localparam int  WaitClocks    = 60;
    localparam int  SettleClocks  = 8;
    localparam int  DevelopClocks = 4;
    localparam int  CalClocks     = 45;
    localparam int  Bits          = 6;
    localparam int  TimeoutClocks = 200;
    localparam int  PrintLimit    = 20;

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

    // failure report
    int failures = 0;
    int clocks;

    task automatic fail(string what);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL: offset %0.2f units, clock %0d: %s", offset, clocks, what);
    endtask

    // reset values, at once
    task automatic check_reset_values(string when);
        if (trim !== 6'd32 || trim_half !== 1'b1 || cal_en !== 1'b0 || int_reset !== 1'b0 ||
            cmp_clk !== 1'b0 || clk_half !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("%s, outputs trim %b trim_half %b cal_en %b int_reset %b cmp_clk %b clk_half %b cal_done %b",
                           when, trim, trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done));
    endtask

    // monitor, sampled mid-cycle
    int         en_clock, done_clock, reset_clock, reset_fall_clock, strobe_clock, reset_high_clocks;
    int         reset_pulses, strobes;
    logic [5:0] expected, trial;
    logic [5:0] last_trim;
    logic       last_half, last_en, last_reset, last_strobe, last_divide, last_done;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            clocks <= 0;
        else
            clocks <= clocks + 1;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            en_clock          = -1;
            done_clock        = -1;
            reset_clock       = -1;
            reset_fall_clock  = -1;
            strobe_clock      = -1;
            reset_high_clocks = 0;
            reset_pulses      = 0;
            strobes           = 0;
            expected          = 6'b100000;
            trial             = 6'b100000;
            if (rst_n === 1'b0)
                check_reset_values("under reset");
        end else begin
            // Icarus 13 takes an if on $isunknown of a concatenation as true
            if ((^{trim, trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done, cmp_q}) === 1'bx)
                fail("an output or cmp_q is unknown");

            if (clocks > 1 && clk_half == last_divide)
                fail("clk_half did not toggle");

            // start-up wait
            if (en_clock < 0) begin
                if (trim !== 6'd32 || trim_half !== 1'b1)
                    fail($sformatf("trim %0d, trim_half %b during the wait", trim, trim_half));
                if (int_reset || cmp_clk || cal_done)
                    fail("int_reset, cmp_clk or cal_done during the wait");
            end

            if (cal_en && !last_en) begin
                en_clock = clocks;
                if (clocks != WaitClocks)
                    fail($sformatf("cal_en rose after %0d clocks, not %0d", clocks, WaitClocks));
            end
            if (!cal_en && last_en && !(cal_done && !last_done))
                fail("cal_en fell before cal_done");
            if (cmp_clk && !cal_en)
                fail("strobe with cal_en low");

            // one clock of int_reset before each trial and before cal_done
            if (int_reset && !last_reset) begin
                if (reset_pulses == 0) begin
                    if (en_clock < 0 || clocks - en_clock != SettleClocks)
                        fail($sformatf("first int_reset %0d clocks after cal_en, not %0d",
                                       clocks - en_clock, SettleClocks));
                end else if (clocks - strobe_clock != 1) begin
                    fail("int_reset did not follow the strobe by one clock");
                end

                // the search order, with the model's decisions
                if (reset_pulses > 0) begin
                    if (!cmp_q)
                        expected = expected & ~trial;
                    trial = trial >> 1;
                    expected = expected | trial;
                end
                if (trim !== expected)
                    fail($sformatf("code %0d at int_reset %0d, expected %0d",
                                   trim, reset_pulses, expected));
                reset_pulses++;
                reset_clock = clocks;
                if (reset_pulses > Bits + 1)
                    fail($sformatf("int_reset pulse %0d, more than %0d", reset_pulses, Bits + 1));
            end

            if (int_reset)
                reset_high_clocks++;
            if (!int_reset && last_reset) begin
                if (reset_high_clocks != 1)
                    fail($sformatf("int_reset held %0d clocks", reset_high_clocks));
                reset_high_clocks = 0;
                reset_fall_clock = clocks;
            end

            // trim_half high through the six trials, dropped with the last int_reset
            if (trim_half !== (reset_pulses <= Bits))
                fail($sformatf("trim_half %b after %0d int_reset pulses", trim_half, reset_pulses));

            // one-clock strobe after the develop clocks
            if (cmp_clk && !last_strobe) begin
                strobes++;
                strobe_clock = clocks;
                if (reset_pulses != strobes || clocks - reset_clock != DevelopClocks + 1)
                    fail($sformatf("strobe %0d, %0d clocks after int_reset rose, not %0d",
                                   strobes, clocks - reset_clock, DevelopClocks + 1));
                // an unstable model step shows here first
                if (vod != vod)
                    fail("model output is not a number");
            end
            if (!cmp_clk && last_strobe && clocks - strobe_clock != 1)
                fail("cmp_clk held more than one clock");

            if ((trim !== last_trim || trim_half !== last_half) && !(int_reset && !last_reset))
                fail($sformatf("code moved from %0d to %0d outside an int_reset clock", last_trim, trim));

            if (cal_done && !last_done) begin
                done_clock = clocks;
                if (en_clock < 0 || clocks - en_clock != CalClocks)
                    fail($sformatf("cal_done %0d clocks after cal_en, not %0d",
                                   clocks - en_clock, CalClocks));
                if (cal_en || int_reset || cmp_clk || trim_half)
                    fail("cal_en, int_reset, cmp_clk or trim_half high at cal_done");
                if (reset_pulses != Bits + 1 || strobes != Bits)
                    fail($sformatf("%0d int_reset pulses and %0d strobes before cal_done",
                                   reset_pulses, strobes));
            end
            if (done_clock >= 0 && (!cal_done || trim !== last_trim || trim_half || int_reset ||
                                    cmp_clk || cal_en))
                fail("outputs moved after cal_done");
        end

        last_trim   = trim;
        last_half   = trim_half;
        last_en     = cal_en;
        last_reset  = int_reset;
        last_strobe = cmp_clk;
        last_divide = clk_half;
        last_done   = cal_done;
    end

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

    initial begin
        unit = model.v_unit;
        // a shorter run for quick checks, all cases by default
        if (!$value$plusargs("cases=%d", limit))
            limit = Cases;
        check_model_step();

        // Each side of every decision level, 2 k - 64 units for k = 1 to 63,
        // which also spans the whole trim range
        for (level = 1; level <= 63 && runs < limit; level++) begin
            calibrate(2.0 * level - 64.0 - LevelMargin);
            if (runs < limit)
                calibrate(2.0 * level - 64.0 + LevelMargin);
        end

        // beyond both ends
        if (runs < limit) calibrate(-64.0 - LevelMargin);
        if (runs < limit) calibrate(64.0 + LevelMargin);
        if (runs < limit) calibrate(-FarOffset);
        if (runs < limit) calibrate(FarOffset);

        // reset at the third strobe, then a whole calibration from reset
        if (runs < limit) begin
            abort(-20.0 - LevelMargin, 3);
            calibrate(21.0 + LevelMargin);
        end

        if (limit >= Cases && runs != Cases)
            fail($sformatf("%0d calibrations, not %0d", runs, Cases));
        if (failures > PrintLimit)
            $display("FAIL: %0d more failures not printed", failures - PrintLimit);
        $display("%0d calibrations, offsets in units of %0.4f mV", runs, unit * 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
