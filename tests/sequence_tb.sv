// Self-checking bench of vetfold_cal's sequence and search order
`timescale 1ns / 1ps

module sequence_tb;

    `include "calibration_clocks.svh"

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

    // sequence monitor, from the project's root
    `include "calibration_monitor.svh"

    // failure report
    int failures = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL: offset %0.3f steps, clock %0d: %s", offset, clocks, what);
    endtask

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
