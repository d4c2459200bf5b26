// Self-checking bench of vetfold_cal's sequence and search order
`timescale 1ns / 1ps

module sequence_tb;

    localparam real ClockPeriod   = 100.0;
    localparam int  WaitClocks    = 60;
    localparam int  SettleClocks  = 8;
    localparam int  DevelopClocks = 4;
    localparam int  CalClocks     = 45;
    localparam int  Bits          = 6;
    localparam int  TimeoutClocks = 200;
    localparam int  PrintLimit    = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q = 1'b0;
    logic [5:0] trim;
    logic       trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done;

    vetfold_cal dut (.*);

    always #(ClockPeriod / 2) clk = ~clk;

    // comparator and integrator model, in trim steps
    // The DAC's difference is 2 code - 63 - trim_half half steps, so code 32
    // with trim_half high is balanced and dropping trim_half adds half a step.
    real offset = 0.0;
    real integrated = 0.0;

    function automatic real trim_level(logic [5:0] code, logic half);
        return real'(code) - 31.5 - (half ? 0.5 : 0.0);
    endfunction

    function automatic real residual();
        return offset - trim_level(trim, trim_half);
    endfunction

    always @(negedge clk)
        if (int_reset || !rst_n)
            integrated = 0.0;
        else
            integrated = integrated + residual();

    always @(posedge cmp_clk)
        cmp_q <= integrated > 0.0;

    // failure report
    int failures = 0;
    int clocks;

    task automatic fail(string what);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL: offset %0.3f steps, clock %0d: %s", offset, clocks, what);
    endtask

    // monitor, sampled mid-cycle
    int         en_clock, done_clock, reset_fall_clock, strobe_clock, reset_high_clocks;
    int         reset_pulses, strobes;
    logic [5:0] expected, trial;
    logic [5:0] last_trim;
    logic       last_en, last_reset, last_strobe, last_divide, last_done;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            clocks <= 0;
        else
            clocks <= clocks + 1;

    always @(negedge clk) begin
        if (!rst_n) begin
            en_clock          = -1;
            done_clock        = -1;
            reset_fall_clock  = -1;
            strobe_clock      = -1;
            reset_high_clocks = 0;
            reset_pulses      = 0;
            strobes           = 0;
            expected          = 6'b100000;
            trial             = 6'b100000;
        end else begin
            // Icarus 13 takes an if on $isunknown of a concatenation as true
            if ((^{trim, trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done}) === 1'bx)
                fail("an output is unknown");

            if (clocks > 1 && clk_half == last_divide)
                fail("clk_half did not toggle");

            // start-up wait
            if (en_clock < 0) begin
                if (trim !== 6'b100000 || trim_half !== 1'b1)
                    fail($sformatf("trim %0d, trim_half %b during the wait", trim, trim_half));
                if (int_reset || cmp_clk || cal_done)
                    fail("int_reset, cmp_clk or cal_done during the wait");
            end

            if (cal_en && !last_en) begin
                en_clock = clocks;
                if (clocks != WaitClocks)
                    fail($sformatf("cal_en rose after %0d clocks, not %0d", clocks, WaitClocks));
            end

            // integrator reset opens every bit, for one clock
            if (int_reset && !last_reset) begin
                if (reset_pulses == 0) begin
                    if (clocks - en_clock != SettleClocks)
                        fail($sformatf("first int_reset %0d clocks after cal_en", clocks - en_clock));
                end else if (clocks - strobe_clock != 1) begin
                    fail("int_reset did not follow the strobe by one clock");
                end

                if (reset_pulses > 0) begin
                    if (!cmp_q)
                        expected = expected & ~trial;
                    trial = trial >> 1;
                    expected = expected | trial;
                end

                if (trim !== expected)
                    fail($sformatf("code %0d at int_reset %0d, expected %0d",
                                   trim, reset_pulses, expected));
                if (trim_half !== (reset_pulses < Bits))
                    fail($sformatf("trim_half %b at int_reset %0d", trim_half, reset_pulses));
                reset_pulses++;
            end

            if (int_reset)
                reset_high_clocks++;
            if (!int_reset && last_reset) begin
                if (reset_high_clocks != 1)
                    fail($sformatf("int_reset held %0d clocks", reset_high_clocks));
                reset_high_clocks = 0;
                reset_fall_clock = clocks;
            end

            // one-clock strobe after the develop time
            if (cmp_clk && !last_strobe) begin
                strobes++;
                strobe_clock = clocks;
                if (clocks - reset_fall_clock != DevelopClocks)
                    fail($sformatf("strobe %0d clocks after int_reset fell", clocks - reset_fall_clock));
            end
            if (!cmp_clk && last_strobe && clocks - strobe_clock != 1)
                fail("cmp_clk held more than one clock");

            if (en_clock >= 0 && trim !== last_trim && !(int_reset && !last_reset))
                fail("code moved outside an int_reset clock");

            if (cal_done && !last_done) begin
                done_clock = clocks;
                if (clocks - en_clock != CalClocks)
                    fail($sformatf("cal_done %0d clocks after cal_en, not %0d",
                                   clocks - en_clock, CalClocks));
                if (cal_en || int_reset || cmp_clk)
                    fail("cal_en, int_reset or cmp_clk high at cal_done");
                if (reset_pulses != Bits + 1 || strobes != Bits)
                    fail($sformatf("%0d int_reset pulses and %0d strobes", reset_pulses, strobes));
            end
            if (done_clock >= 0 && (!cal_done || trim !== last_trim || trim_half || int_reset || cmp_clk))
                fail("outputs moved after cal_done");
        end

        last_trim   = trim;
        last_en     = cal_en;
        last_reset  = int_reset;
        last_strobe = cmp_clk;
        last_divide = clk_half;
        last_done   = cal_done;
    end

    // one calibration from reset
    task automatic calibrate(real value);
        offset = value;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(ClockPeriod / 10) rst_n = 1'b1;

        fork : run
            wait (cal_done);
            begin
                repeat (TimeoutClocks) @(posedge clk);
                fail("cal_done never rose");
            end
        join_any
        disable run;
        repeat (5) @(posedge clk);
    endtask

    // final residual, in range and saturated
    task automatic check_residual();
        real left;
        left = residual();
        if (offset > 32.0 && trim !== 6'd63)
            fail($sformatf("code %0d, not 63, above the range", trim));
        else if (offset <= -32.0 && trim !== 6'd0)
            fail($sformatf("code %0d, not 0, below the range", trim));
        else if (offset > -32.0 && offset <= 32.0 && (left > 0.5 + 1e-9 || left < -0.5 - 1e-9))
            fail($sformatf("residual %0.3f steps at code %0d", left, trim));
    endtask

    int  runs = 0;
    real edges[8] = '{-40.0, -32.0, 32.0, 40.0, 0.49, 0.51, -0.49, -0.51};

    initial begin
        real value;

        // every step, at eleven places within it
        for (int step = -32; step < 32; step++)
            for (int place = 0; place <= 10; place++) begin
                value = step + place / 10.0 + (place == 0 ? 0.0 : -0.013);
                calibrate(value);
                check_residual();
                runs++;
            end

        foreach (edges[i]) begin
            calibrate(edges[i]);
            check_residual();
            runs++;
        end

        $display("cal_clocks = %0d", done_clock - en_clock);
        if (failures == 0)
            $display("PASS: %0d calibrations, residual within half a step", runs);
        else
            $display("FAIL: %0d failures in %0d calibrations", failures, runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
