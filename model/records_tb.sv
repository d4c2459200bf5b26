// Calibration records: vetfold_cal around the real-number model
//
// +cases=FILE names a file of cases, one a line:
//   offset VOS VCMP   raw offset at the input and comparator offset at the
//                     outputs, V, calibrated from reset
//   sine M N          one calibration, then N cycles of a sampled sine of M
//                     periods in N cycles
// +out=FILE takes the records:
//   model v_unit V dt NS v_cmp_offset V bound CLOCKS
//   offset VOS VCMP ok CLOCKS CODE HALF RESIDUAL DISAGREE HELD...
//   offset VOS VCMP failed CLOCKS
//   sine M N AMP VOS VCMP ok CLOCKS CODE HALF RESIDUAL DISAGREE
//   held VOD                                   (N + 1 lines after a sine)
//   end RECORDS
// CLOCKS counts from the release of reset to cal_done, RESIDUAL is what the
// code leaves, vos - v_unit (2 code - 63 - half). HELD is vod just before
// each falling edge of phi2 from one clock after cal_done, vin = 0.
//
// The model's parameters come in by defparam from the file that MODEL_PARAMS
// names, as in step_tb.
`timescale 1ns / 1ps

module records_tb;

    localparam real HalfClock   = 50.0;    // 10 MHz
    // Clock edges sit 37 ps off the model's 0.1 ns steps, so no edge of
    // phi1, phi2 or cmp_clk falls on a step and vod reads the same in any order.
    localparam real ClockPhase  = 0.037;
    localparam int  ResetClocks = 4;
    // 60 wait and 45 calibration clocks, with room
    localparam int  BoundClocks = 160;
    // nine cycles, ten held values
    localparam int  HeldValues  = 10;
    localparam int  MaxSine     = 8192;

    // logic and model
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_q = 1'b0;
    logic [5:0] trim;
    logic       trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done;
    logic       phi1, phi2, model_cmp_q;
    real        vin = 0.0;
    real        vos = 0.0;
    real        vod;

    vetfold_cal cal (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp_q     (cmp_q),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_en    (cal_en),
        .int_reset (int_reset),
        .cmp_clk   (cmp_clk),
        .clk_half  (clk_half),
        .cal_done  (cal_done)
    );

    vetfold_int dut (
        .clk_half  (clk_half),
        .cal_en    (cal_en),
        .int_reset (int_reset),
        .cmp_clk   (cmp_clk),
        .trim      (trim),
        .trim_half (trim_half),
        .vin       (vin),
        .vos       (vos),
        .phi1      (phi1),
        .phi2      (phi2),
        .cmp_q     (model_cmp_q),
        .vod       (vod)
    );

`ifdef MODEL_PARAMS
    `include `MODEL_PARAMS
`endif

    initial begin
        #(ClockPhase);
        forever #(HalfClock) clk = ~clk;
    end

    // comparator
    // The comparator's offset changes from case to case and the model's is a
    // parameter, so the bench decides as the model's comparator does with the
    // case's offset added. Where that offset cannot change the sign, the
    // model's own decision must agree, which catches a model whose comparator
    // no longer reads as this copy.
    real v_cmp = 0.0;
    bit  comparable = 1'b0;
    int  disagree = 0;

    always @(posedge cmp_clk) begin
        cmp_q <= (vod + dut.v_cmp_offset + v_cmp) > 0.0;
        comparable = ((vod + dut.v_cmp_offset) > 0.0) == ((vod + dut.v_cmp_offset + v_cmp) > 0.0);
    end

    always @(negedge cmp_clk)
        if (comparable && model_cmp_q !== cmp_q)
            disagree++;

    // calibration from reset
    int clocks;
    bit done;

    task automatic calibrate();
        @(negedge clk) rst_n = 1'b0;
        disagree = 0;
        repeat (ResetClocks) @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        done = 1'b0;
        while (!done && clocks < BoundClocks) begin
            @(negedge clk);
            clocks++;
            done = cal_done;
        end
    endtask

    function automatic real residual();
        return vos - dut.v_unit * (2.0 * real'(trim) - 63.0 - (trim_half ? 1.0 : 0.0));
    endfunction

    // records
    int  out;
    real held[HeldValues];

    task automatic offset_case(input real raw, input real comparator);
        vin = 0.0;
        vos = raw;
        v_cmp = comparator;
        calibrate();
        if (!done) begin
            $fdisplay(out, "offset %.9e %.9e failed %0d", raw, comparator, clocks);
            return;
        end
        @(posedge clk);
        for (int n = 0; n < HeldValues; n++) begin
            @(negedge phi2);
            held[n] = vod;
        end
        $fwrite(out, "offset %.9e %.9e ok %0d %0d %0d %.9e %0d", raw, comparator, clocks,
                trim, trim_half, residual(), disagree);
        for (int n = 0; n < HeldValues; n++)
            $fwrite(out, " %.9e", held[n]);
        $fwrite(out, "\n");
    endtask

    // The ideal output after cycle n is A sin(2 pi f (n + 1)) / (2 sin(pi f)),
    // so A = sin(pi f) gives 0.5 V. The sine runs with vos at one unit, which
    // code 32 without trim_half cancels exactly. At vos = 0 the search ties
    // at code 32 and leaves a unit either way, whose ramp over the record
    // would swamp its linearity.
    real sine_held[MaxSine + 1];

    task automatic sine_case(input int periods, input int cycles);
        real f, amp;
        f = real'(periods) / real'(cycles);
        amp = $sin(3.14159265358979323846 * f);
        vin = 0.0;
        vos = dut.v_unit;
        v_cmp = 0.0;
        calibrate();
        if (!done) begin
            $fdisplay(out, "sine %0d %0d %.9e %.9e %.9e failed %0d", periods, cycles, amp, vos,
                      v_cmp, clocks);
            return;
        end
        @(posedge clk);
        @(negedge phi2);
        sine_held[0] = vod;
        // vin changes mid phi1, and the model samples it at phi1's end
        for (int n = 0; n < cycles; n++) begin
            @(posedge phi1);
            #(HalfClock);
            vin = amp * $cos(2.0 * 3.14159265358979323846 * f * (real'(n) + 0.5));
            @(negedge phi2);
            sine_held[n + 1] = vod;
        end
        vin = 0.0;
        $fdisplay(out, "sine %0d %0d %.9e %.9e %.9e ok %0d %0d %0d %.9e %0d", periods, cycles, amp,
                  vos, v_cmp, clocks, trim, trim_half, residual(), disagree);
        for (int n = 0; n <= cycles; n++)
            $fdisplay(out, "held %.9e", sine_held[n]);
    endtask

    // case file
    string cases_name, out_name, word;
    int    cases, records, got, periods, cycles;
    real   raw, comparator;

    initial begin
        if (!$value$plusargs("cases=%s", cases_name))
            $fatal(1, "records_tb: no +cases=FILE");
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "records_tb: no +out=FILE");
        cases = $fopen(cases_name, "r");
        if (cases == 0)
            $fatal(1, "records_tb: cannot read %s", cases_name);
        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "records_tb: cannot write %s", out_name);
        $fdisplay(out, "model v_unit %.9e dt %.9e v_cmp_offset %.9e bound %0d", dut.v_unit, dut.dt,
                  dut.v_cmp_offset, BoundClocks);
        records = 0;
        while ($fscanf(cases, "%s", word) == 1) begin
            if (word == "offset") begin
                got = $fscanf(cases, "%f %f", raw, comparator);
                if (got != 2)
                    $fatal(1, "records_tb: %s, case %0d does not read", cases_name, records + 1);
                offset_case(raw, comparator);
            end else if (word == "sine") begin
                got = $fscanf(cases, "%d %d", periods, cycles);
                if (got != 2 || cycles < 1 || cycles > MaxSine || periods < 1)
                    $fatal(1, "records_tb: %s, sine case %0d does not read", cases_name, records + 1);
                sine_case(periods, cycles);
            end else begin
                $fatal(1, "records_tb: %s, case %0d is '%s'", cases_name, records + 1, word);
            end
            records++;
        end
        $fdisplay(out, "end %0d", records);
        $fclose(out);
        $fclose(cases);
        $finish;
    end

endmodule
