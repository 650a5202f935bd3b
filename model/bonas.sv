// ==========================================================================
// bonas.sv               BONAS real-number model
// ==========================================================================
// Differential charge balance per phase. Capacitances are in farads,
// voltages in volts and times in seconds. Every value is differential
// except vcm.

`timescale 1ns / 1ps

module bonas #(
    // capacitor arrays and summing-node parasitic
    parameter real C1        = 1.10e-12,
    parameter real C2        = 1.485e-12,
    parameter real C3        = 0.55e-12,
    parameter real CP        = 0.0,

    // summing-node voltage of the OTA against its output,
    // s(v) = S0 + S1 v + S2 v^2 + S3 v^3 + S4 v^4 + S5 v^5
    parameter real S0        = 0.0,
    parameter real S1        = 0.0,
    parameter real S2        = 0.0,
    parameter real S3        = 0.0,
    parameter real S4        = 0.0,
    parameter real S5        = 0.0,

    // settling at the bias of the block simulations
    parameter real TAU1      = 1.0e-15,
    parameter real TAU2      = 1.0e-15,
    parameter real SLEW      = 1.0e15,
    parameter real IREF_REF  = 2.0e-6,
    parameter real CODE_REF  = 6.0
) (
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  iref,
    output real  outp,
    output real  outn,
    input  logic clk,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0
);

    // ----------------------------------------------------------------------
    // OTA
    // ----------------------------------------------------------------------
    function automatic real summing(input real v);
        summing = S0 + v * (S1 + v * (S2 + v * (S3 + v * (S4 + v * S5))));
    endfunction

    function automatic real summing_slope(input real v);
        summing_slope = S1 + v * (2.0 * S2 + v * (3.0 * S3 + v * (4.0 * S4 + v * 5.0 * S5)));
    endfunction

    // Output x where a * x - b * s(x) = c, from a start at c / a
    function automatic real balance(input real a, input real b, input real c);
        real x;
        x = c / a;
        repeat (8)
            x = x - (a * x - b * summing(x) - c) / (a - b * summing_slope(x));
        balance = x;
    endfunction

    // Trim law: the OTA bias follows iref and the gain (20 + code) / 26.
    // gm follows the bias at the constant gm/ID of the sizing, so tau falls
    // and the slew rate rises in proportion.
    function automatic real bias();
        real code;
        code = 8.0 * trim3 + 4.0 * trim2 + 2.0 * trim1 + 1.0 * trim0;
        bias = (iref / IREF_REF) * (20.0 + code) / (20.0 + CODE_REF);
    endfunction

    // Output after a phase of length t, from start toward target, slewing
    // first where the step is larger than slew * tau
    function automatic real settle(input real start, input real target,
                                   input real t, input real tau, input real slew);
        real step;
        real linear;
        real slewing;
        step   = target - start;
        linear = slew * tau;
        if (step < 0.0 ? -step <= linear : step <= linear) begin
            settle = target - step * $exp(-t / tau);
        end else begin
            slewing = (step < 0.0 ? -step : step) / slew - tau;
            if (slewing >= t)
                settle = start + (step < 0.0 ? -slew * t : slew * t);
            else
                settle = target - (step < 0.0 ? -linear : linear) * $exp(-(t - slewing) / tau);
        end
    endfunction

    // ----------------------------------------------------------------------
    // State
    // ----------------------------------------------------------------------
    real vin;           // input sampled on C1 at the end of ph1
    real vout;          // output
    real vsum;          // summing node
    real held;          // charge on the summing node side of C2 and CP
    real switched;      // time of the last clock edge

    initial begin
        vin  = 0.0;
        vout = 0.0;
        vsum = summing(0.0);
        held = (C2 + CP) * vsum;
        switched = 0.0;
    end

    // ----------------------------------------------------------------------
    // Phase 1 ends: the output settles on C2 alone, then C1 samples
    // ----------------------------------------------------------------------
    always @(negedge clk) if ($realtime > switched) begin : phase1
        real scale;
        real target;
        scale  = bias();
        target = balance(-C2, -(C2 + CP), held);
        vout   = settle(vout, target, ($realtime - switched) * 1.0e-9, TAU1 / scale, SLEW * scale);
        vsum   = summing(vout);
        vin    = inp - inn;
        switched = $realtime;
    end

    // ----------------------------------------------------------------------
    // Phase 2 ends: C1 and C3 join the summing node, then leave with their
    // charge
    // ----------------------------------------------------------------------
    // C3 arrives empty, and the bottom plates of C1 are joined, so C1 gives
    // up the charge C1 vin. Charge is kept on the summing node throughout,
    // so its voltage follows the output even before it has settled.
    always @(posedge clk) if ($realtime > switched) begin : phase2
        real scale;
        real charge;
        real total;
        real target;
        scale  = bias();
        total  = C1 + C2 + C3 + CP;
        charge = -C1 * vin + (C2 + CP) * vsum - C2 * vout;
        target = balance(C2 + C3, total, -charge);
        vout   = settle(vout, target, ($realtime - switched) * 1.0e-9, TAU2 / scale, SLEW * scale);
        vsum   = (charge + (C2 + C3) * vout) / total;
        held   = C2 * (vsum - vout) + CP * vsum;
        switched = $realtime;
    end

    assign outp = vcm + 0.5 * vout;
    assign outn = vcm - 0.5 * vout;

endmodule
