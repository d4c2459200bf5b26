// Known answers of model/vetfold_int.sv with its own (typical) parameters
`timescale 1ns / 1ps

module model_tb;

    localparam real HalfPeriod = 100.0;

    logic       clk_half = 1'b1;
    logic       cal_en = 1'b0;
    logic       int_reset = 1'b1;
    logic       cmp_clk = 1'b0;
    logic [5:0] trim = 6'd32;
    logic       trim_half = 1'b1;
    real        vin = 0.0;
    real        vos = 0.0;
    logic       phi1, phi2, cmp_q;
    real        vod;

    vetfold_int dut (.*);

    always #(HalfPeriod) clk_half = ~clk_half;

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // vod's slope over 100 ns with the inputs shorted, after a clock of reset
    task automatic ramp(input real offset, input logic [5:0] code, input logic half,
                        output real slope);
        real start;
        vos = offset;
        trim = code;
        trim_half = half;
        int_reset = 1'b1;
        #100.0 int_reset = 1'b0;
        #20.0 start = vod;
        #100.0 slope = (vod - start) / 100e-9;
    endtask

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    // The OTA's finite transconductance takes part of each residual, so a
    // slope lies between residual / (r_cal ci + (ci + cl + c_b) / gm_ff) and
    // residual / (r_cal ci), and slopes scale exactly with their residuals.
    function automatic bit between(input real slope, input real residual);
        real fast, slow;
        fast = residual / (dut.r_cal * dut.ci);
        slow = residual / (dut.r_cal * dut.ci + (dut.ci + dut.cl + dut.c_b) / ((1.0 - dut.alpha) * dut.gm_in));
        return residual > 0.0 ? (slope > slow && slope < fast) : (slope < slow && slope > fast);
    endfunction

    real slope, first, held, unit;

    initial begin
        unit = dut.v_unit;

        // transfer: Cs equals Ci, so each sample moves vod by itself
        #200.0 int_reset = 1'b0;
        #151.0 vin = 0.3;
        #200.0 vin = -0.2;
        #50.0 held = vod;
        check(magnitude(held - 0.3 * dut.cs / dut.ci) < 2e-3,
              $sformatf("vod %.4f V after a sample of +0.3 V", held));
        #200.0 held = vod;
        check(magnitude(held - 0.1 * dut.cs / dut.ci) < 2e-3,
              $sformatf("vod %.4f V after a second sample of -0.2 V", held));
        vin = 0.0;
        wait (!phi2);

        // inputs shorted: vod ramps at the residual over r_cal ci
        cal_en = 1'b1;
        ramp(0.5e-3, 6'd32, 1'b1, first);
        check(between(first, 0.5e-3), $sformatf("slope %.3g V/s at code 32 for 0.5 mV", first));

        // comparator reads the sign at its strobe
        cmp_clk = 1'b1;
        #1.0 check(cmp_q === 1'b1, "comparator low with vod above zero");
        cmp_clk = 1'b0;

        // int_reset clears vod within its clock
        int_reset = 1'b1;
        #100.0 check(magnitude(vod) < 1e-3, $sformatf("vod %.4f V after a clock of int_reset", vod));
        int_reset = 1'b0;

        // one code step is two units against the offset
        ramp(0.5e-3, 6'd33, 1'b1, slope);
        check(between(slope, 0.5e-3 - 2.0 * unit) &&
              magnitude(slope / first - (0.5e-3 - 2.0 * unit) / 0.5e-3) < 0.02,
              $sformatf("slope %.3g V/s at code 33, %.3f of code 32's", slope, slope / first));
        cmp_clk = 1'b1;
        #1.0 check(cmp_q === 1'b0, "comparator high with vod below zero");
        cmp_clk = 1'b0;

        // trim_half low adds one unit
        ramp(0.5e-3, 6'd32, 1'b0, slope);
        check(between(slope, 0.5e-3 - unit) &&
              magnitude(slope / first - (0.5e-3 - unit) / 0.5e-3) < 0.02,
              $sformatf("slope %.3g V/s with trim_half low, %.3f of code 32's", slope, slope / first));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
