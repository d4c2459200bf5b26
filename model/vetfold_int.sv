// Real-number model of the calibrated vetfold integrator, for simulation only.
//
// Every voltage and current is differential, every capacitor and resistor is
// the one of each side, so the equations are those of the half circuit.
// x is the summing node, taken as v(sumn) - v(sump), so the OTA sees -x and
// Ci joins x to the output vod.
//
//   OTA       vi = vos - x - v_trim
//             vl = v_lim tanh(vi / v_lim),  v_lim = i_slew / gm_ff,  gm_ff = (1 - alpha) gm_in
//             ca dva/dt   = alpha gm_in vl - va / ro_a          (VA path)
//             ib          = i_boost tanh(gm_b va / i_boost)     (T2a, the boost)
//             di/dt       = p_fold (gm_ff vl + ib - i)
//   output    (cl + c_b) dvod/dt + ci d(vod - x)/dt = io - vod / ro_b
//             io = i, but driving vod outward beyond v_knee
//             io = i (v_rail - |vod|) / (v_rail - v_knee), as the output devices leave saturation
//   summing   (c_in + c_sum) dx/dt + ci d(x - vod)/dt = - i_cs - i_cal
//   transfer  i_cs = (x - vcs) / r_transfer,  cs dvcs/dt = i_cs    (phi2 after t_on, cal_en low)
//   sampling  vcs = -vin                                          (phi1)
//   cal_en    i_cal = x / r_cal
//   int_reset output short r_reset and VA equaliser r_va_eq
//   trim      v_trim = v_unit (2 code - 63 - trim_half)
//
// The small-signal transconductance is then gm_ff + alpha gm_in gm_b ro_a at
// DC, with its doublet at pa = 1 / (ro_a ca) and wz = pa gm0 / gm_ff, and
// the open-loop gain gm0 ro_b with its dominant pole at the output.
// vod is also held within +-v_rail.
`timescale 1ns / 1ps

module vetfold_int #(
    // Defaults are the model bench's block runs at tt_27C_1v20 (README, Real-number model).
    // OTA
    parameter real alpha      = 0.5,        // splitter share into VA
    parameter real gm_in      = 4.724e-3,   // input pair, S
    parameter real gm_b       = 1.492e-3,   // T2a, driven by VA, S
    parameter real ro_a       = 14.36e3,    // VA node, Ohm
    parameter real ca         = 9.667e-12,  // CA a side, F
    parameter real ro_b       = 434.6e3,    // output node, Ohm
    parameter real c_b        = 1.153e-12,  // OTA, CMFB in phi2 and the top's loads, F
    parameter real p_fold     = 2.370e9,    // non-dominant pole, rad/s
    parameter real i_slew     = 0.3685e-3,  // largest feedforward current, A
    parameter real i_boost    = 0.3603e-3,  // largest boost current, A
    parameter real v_knee     = 0.341,      // |vod| where the output current starts to fall, V
    parameter real v_rail     = 1.158,      // |vod| where it reaches zero, V
    parameter real c_in       = 0.3955e-12, // OTA input, F
    // integrator
    parameter real cs         = 1.000e-12,  // sampling MIM
    parameter real ci         = 1.000e-12,  // integrating MIM
    parameter real cl         = 1.000e-12,  // next stage
    parameter real c_sum      = 56.6e-15,   // summing node, switches and wire
    parameter real r_transfer = 124.3,      // the two transfer switches, Ohm
    parameter real r_cal      = 246.7,      // input short of cal_switch, Ohm
    parameter real r_reset    = 60.74,      // output short of int_reset, Ohm
    parameter real t_on       = 0.157,      // transfer switch on after phi2, ns
    // trim DAC
    parameter real v_unit     = 0.3593e-3,  // DAC unit referred to the input, V
    // Fixed values, not from the model bench: the equaliser's largest
    // resistance (spice/ota.spice), the phases of blk_phase at typical, and no
    // comparator offset in nominal runs. Phases in ns.
    parameter real r_va_eq    = 2.4e3,      // VA equaliser, Ohm
    parameter real v_cmp_offset = 0.0,      // comparator offset at the outputs, V
    parameter real t_phase    = 1.8,        // clk_half edge to a falling phase
    parameter real t_gap      = 1.05,       // non-overlap
    // integration step, ns
    parameter real dt         = 0.1
) (
    input  logic       clk_half,
    input  logic       cal_en,
    input  logic       int_reset,
    input  logic       cmp_clk,
    input  logic [5:0] trim,
    input  logic       trim_half,
    input  real        vin,    // differential input of the integrator
    input  real        vos,    // raw offset of the OTA, referred to its input
    output logic       phi1,
    output logic       phi2,
    output logic       cmp_q,
    output real        vod
);

    localparam real GmFf   = (1.0 - alpha) * gm_in;
    localparam real VLim   = i_slew / GmFf;
    localparam real Cx     = c_in + c_sum;
    localparam real Cy     = cl + c_b;
    localparam real Det    = (ci + Cx) * (ci + Cy) - ci * ci;
    localparam real Step   = dt * 1e-9;

    // non-overlapping phases, each falling t_phase and rising t_phase + t_gap after clk_half
    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
    end
    always @(posedge clk_half) begin
        phi2 <= #(t_phase) 1'b0;
        phi1 <= #(t_phase + t_gap) 1'b1;
    end
    always @(negedge clk_half) begin
        phi1 <= #(t_phase) 1'b0;
        phi2 <= #(t_phase + t_gap) 1'b1;
    end

    // state: summing node, output, Cs, VA, OTA current
    real x = 0.0, y = 0.0, vcs = 0.0, va = 0.0, i_ota = 0.0;
    real v_trim;
    logic transfer;

    // transfer switches, on t_on after phi2 rises
    logic phi2_on = 1'b0;
    always @(posedge phi2)
        phi2_on <= #(t_on) 1'b1;
    always @(negedge phi2)
        phi2_on <= 1'b0;

    assign vod = y;
    assign transfer = phi2_on && !cal_en;
    always @* v_trim = v_unit * (2.0 * real'(trim) - 63.0 - (trim_half ? 1.0 : 0.0));

    // output stage, its current to drive vod outward falling beyond the knee
    function real outward(input real v, input real i);
        real room;
        if (v * i <= 0.0 || (v < v_knee && v > -v_knee))
            return i;
        room = (v_rail - (v > 0.0 ? v : -v)) / (v_rail - v_knee);
        return room > 0.0 ? i * room : 0.0;
    endfunction

    // derivatives of the state, in the present mode
    real dx, dy, dvcs, dva, di;

    task slope(input real sx, sy, scs, sva, si);
        real vi, vl, ib, ix, iy, i_cs;
        vi = vos - sx - v_trim;
        vl = VLim * $tanh(vi / VLim);
        dva = (alpha * gm_in * vl - sva / ro_a) / ca;
        if (int_reset)
            dva = dva - 2.0 * sva / (r_va_eq * ca);
        ib = i_boost * $tanh(gm_b * sva / i_boost);
        di = p_fold * (GmFf * vl + ib - si);

        i_cs = transfer ? (sx - scs) / r_transfer : 0.0;
        dvcs = transfer ? i_cs / cs : 0.0;
        ix = -i_cs - (cal_en ? sx / r_cal : 0.0);
        iy = outward(sy, si) - sy / ro_b - (int_reset ? 2.0 * sy / r_reset : 0.0);
        // capacitance matrix [[ci + Cx, -ci], [-ci, ci + Cy]] inverted
        dx = ((ci + Cy) * ix + ci * iy) / Det;
        dy = (ci * ix + (ci + Cx) * iy) / Det;
    endtask

    // fourth-order Runge-Kutta, one step every dt, its stages summed as they come
    real sum_x, sum_y, sum_cs, sum_va, sum_i;

    // slope at the state plus h times the last slope, added with its weight
    task stage(input real h, input real weight);
        slope(x + h * dx, y + h * dy, vcs + h * dvcs, va + h * dva, i_ota + h * di);
        sum_x = sum_x + weight * dx;
        sum_y = sum_y + weight * dy;
        sum_cs = sum_cs + weight * dvcs;
        sum_va = sum_va + weight * dva;
        sum_i = sum_i + weight * di;
    endtask

    // #(dt) rounds to the 1 ps precision while Step does not
    initial
        if (dt * 1000.0 - $rtoi(dt * 1000.0 + 0.5) > 1e-6 || dt * 1000.0 - $rtoi(dt * 1000.0 + 0.5) < -1e-6)
            $fatal(1, "vetfold_int: dt %f ns is not a whole number of picoseconds", dt);

    always begin
        #(dt);
        if (phi1)
            vcs = -vin;
        slope(x, y, vcs, va, i_ota);
        sum_x = dx;
        sum_y = dy;
        sum_cs = dvcs;
        sum_va = dva;
        sum_i = di;
        stage(0.5 * Step, 2.0);
        stage(0.5 * Step, 2.0);
        stage(Step, 1.0);
        x     = x + Step / 6.0 * sum_x;
        y     = y + Step / 6.0 * sum_y;
        vcs   = vcs + Step / 6.0 * sum_cs;
        va    = va + Step / 6.0 * sum_va;
        i_ota = i_ota + Step / 6.0 * sum_i;
        if (y > v_rail)
            y = v_rail;
        else if (y < -v_rail)
            y = -v_rail;
    end

    // comparator, decided on the strobe's rising edge and latched until the next
    initial cmp_q = 1'b0;
    always @(posedge cmp_clk)
        cmp_q <= (y + v_cmp_offset) > 0.0;

endmodule
