// ==========================================================================
// model.sv               testbench of the real-number model
// ==========================================================================

`timescale 1ns / 1ps

module model_bench;

    // model parameters, passed down unchanged
    parameter real C1        = 1.10e-12;
    parameter real C2        = 1.485e-12;
    parameter real C3        = 0.55e-12;
    parameter real CP        = 0.0;
    parameter real S0        = 0.0;
    parameter real S1        = 0.0;
    parameter real S2        = 0.0;
    parameter real S3        = 0.0;
    parameter real S4        = 0.0;
    parameter real S5        = 0.0;
    parameter real TAU1      = 1.0e-15;
    parameter real TAU2      = 1.0e-15;
    parameter real SLEW      = 1.0e15;
    parameter real IREF_REF  = 2.0e-6;
    parameter real CODE_REF  = 6.0;

    // stimulus, differential
    parameter real FREQUENCY = 10.0e3;
    parameter real AMPLITUDE = 0.4;
    parameter real OFFSET    = 0.0;
    parameter real VCM       = 0.9;
    parameter real IREF      = 2.0e-6;
    parameter int  CODE      = 6;
    parameter int  CYCLES    = 130;

    localparam real PI = 3.14159265358979323846;

    real  inp, inn, vcm, iref, outp, outn;
    logic clk;
    logic [3:0] trim;

    bonas #(
        .C1(C1), .C2(C2), .C3(C3), .CP(CP),
        .S0(S0), .S1(S1), .S2(S2), .S3(S3), .S4(S4), .S5(S5),
        .TAU1(TAU1), .TAU2(TAU2), .SLEW(SLEW),
        .IREF_REF(IREF_REF), .CODE_REF(CODE_REF)
    ) dut (
        .inp(inp), .inn(inn), .vcm(vcm), .iref(iref),
        .outp(outp), .outn(outn), .clk(clk),
        .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0])
    );

    // Clock high in ph1 from each whole microsecond, falling at 0.5 us,
    // where C1 samples and the output is valid. The input is set 1 ns
    // ahead of the falling edge to its value at that edge, and the output
    // is written 1 ns after it.
    string  path;
    integer file;
    real    instant;
    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "model.dat";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_bench: cannot write %s", path);
        vcm  = VCM;
        iref = IREF;
        trim = CODE[3:0];
        inp  = VCM;
        inn  = VCM;
        clk  = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #499;
            instant = (cycle + 0.5) * 1.0e-6;
            inp = VCM + 0.5 * (OFFSET + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * instant));
            inn = VCM - 0.5 * (OFFSET + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * instant));
            #1 clk = 1'b0;
            #1 $fwrite(file, "%0d %.9e %.15e\n", cycle, instant, outp - outn);
            #499 clk = 1'b1;
        end
        $fclose(file);
        $finish;
    end

endmodule
