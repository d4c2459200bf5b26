// Sequence monitor of vetfold_cal, sampled mid-cycle. Included inside the
// module of sequence_tb and logic_tb, after the signals and before the task
// fail, which prints clocks. The benches compile with -grelative-include, so
// Icarus finds it beside them from any folder.
//
// Needs from the bench
//   signals      clk rst_n cmp_q trim trim_half cal_en int_reset cmp_clk
//                clk_half cal_done
//   task         fail(string what)
//   localparams  WaitClocks SettleClocks DevelopClocks CalClocks Bits
//                (tests/calibration_clocks.svh)
// Gives the bench
//   clocks en_clock done_clock check_reset_values(string when)

// clocks since reset
int clocks;

always @(posedge clk or negedge rst_n)
    if (!rst_n)
        clocks <= 0;
    else
        clocks <= clocks + 1;

// reset values, at once
task automatic check_reset_values(string when);
    if (trim !== 6'd32 || trim_half !== 1'b1 || cal_en !== 1'b0 || int_reset !== 1'b0 ||
        cmp_clk !== 1'b0 || clk_half !== 1'b0 || cal_done !== 1'b0)
        fail($sformatf("%s, outputs trim %b trim_half %b cal_en %b int_reset %b cmp_clk %b clk_half %b cal_done %b",
                       when, trim, trim_half, cal_en, int_reset, cmp_clk, clk_half, cal_done));
endtask

// monitor state
int         en_clock, done_clock, reset_clock, reset_fall_clock, strobe_clock, reset_high_clocks;
int         reset_pulses, strobes;
logic [5:0] expected, trial;
logic [5:0] last_trim;
logic       last_half, last_en, last_reset, last_strobe, last_divide, last_done;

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
        else
            fail("rst_n unknown");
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

            // search order, from the comparator's decisions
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
        // Timed from both edges of int_reset, since an int_reset stuck high
        // never falls to report its length.
        if (cmp_clk && !last_strobe) begin
            strobes++;
            strobe_clock = clocks;
            if (reset_pulses != strobes || clocks - reset_clock != DevelopClocks + 1 ||
                clocks - reset_fall_clock != DevelopClocks)
                fail($sformatf("strobe %0d, %0d clocks after int_reset rose and %0d after it fell, not %0d and %0d",
                               strobes, clocks - reset_clock, clocks - reset_fall_clock,
                               DevelopClocks + 1, DevelopClocks));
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
