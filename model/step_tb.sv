// The integrator bench's 1 V output step, on the model
// bench/integrator.sp from 4.65 us on: int_reset until 4.85 us, one sample of
// -0.5 V and one of +1 V, changes mid-phase. Time here starts at 4.65 us, on a
// rising edge of clk_half. The model's parameters come in by defparam from
// the file that MODEL_PARAMS names, else the model's own (typical) ones.
`timescale 1ns / 1ps

module step_tb;

    localparam real HalfPeriod = 100.0;
    localparam real EndTime    = 850.0;
    localparam real WriteStep  = 0.05;

    logic clk_half = 1'b1;
    logic int_reset = 1'b1;
    real  vin = 0.0;
    logic phi1, phi2, cmp_q;
    real  vod;

    vetfold_int dut (
        .clk_half  (clk_half),
        .cal_en    (1'b0),
        .int_reset (int_reset),
        .cmp_clk   (1'b0),
        .trim      (6'd32),
        .trim_half (1'b1),
        .vin       (vin),
        .vos       (0.0),
        .phi1      (phi1),
        .phi2      (phi2),
        .cmp_q     (cmp_q),
        .vod       (vod)
    );

`ifdef MODEL_PARAMS
    `include `MODEL_PARAMS
`endif

    always #(HalfPeriod) clk_half = ~clk_half;

    // stimulus, as the integrator bench's vid and int_reset
    initial begin
        #200.0 int_reset = 1'b0;
        #151.0 vin = -0.5;
        #200.0 vin = 1.0;
        #200.0 vin = 0.0;
    end

    // the same columns as the transistor bench's wrdata, time in seconds
    integer out;
    initial begin
        out = $fopen("model_step.txt", "w");
        $fdisplay(out, "time vod phi1 phi2");
        while ($realtime < EndTime) begin
            $fdisplay(out, "%.6e %.9e %0d %0d", $realtime * 1e-9, vod, phi1, phi2);
            #(WriteStep);
        end
        $fclose(out);
        $finish;
    end

endmodule
