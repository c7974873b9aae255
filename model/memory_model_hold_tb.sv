// ============================================================================
// memory_model_hold_tb.sv  One track, hold and read of the model
// ============================================================================
`timescale 1ns/1ps

module memory_model_hold_tb #(
    parameter real CG_F         = 5.30e-12,
    parameter real N_UT_V       = 0.0515,
    parameter real I_SPEC_A     = 20.2e-6,
    parameter real COPY_SHARE   = 0.00502,
    parameter real INJECTION_V  = -0.251e-3,
    parameter real LEAK_G_A     = -1.96e-12,
    parameter real TIME_STEP_NS = 10.0
);

    // Timing of benches/hold.sp
    // Track falls 1 ns after TSAMPLE, where the transistor bench's ramp
    // crosses mid-supply, and never on a model time step.
    localparam real TSAMPLE_NS    = 30000.0;
    localparam real EDGE_NS       = TSAMPLE_NS + 0.5;
    localparam real READ_DELAY_NS = 1000.0;
    localparam real WINDOW_NS     = 2000.0;
    localparam real SAMPLE_NS     = 1.0;

    real  iin;
    real  iout;
    logic track = 1'b1;
    logic read  = 1'b0;

    real  iin_a;
    real  thold_s;
    real  charge;

    memory_model #(
        .CG_F         (CG_F),
        .N_UT_V       (N_UT_V),
        .I_SPEC_A     (I_SPEC_A),
        .COPY_SHARE   (COPY_SHARE),
        .INJECTION_V  (INJECTION_V),
        .LEAK_G_A     (LEAK_G_A),
        .TIME_STEP_NS (TIME_STEP_NS)
    ) dut (
        .iin   (iin),
        .track (track),
        .read  (read),
        .iout  (iout)
    );

    // ------------------------------------------------------------------------
    // Stimulus and window
    // ------------------------------------------------------------------------
    // The mean over the window is taken at the midpoint of each 1 ns slice,
    // so it never lands on an update of the model.
    initial begin
        if (!$value$plusargs("iin=%f", iin_a) || !$value$plusargs("thold=%f", thold_s))
            $fatal(1, "memory_model_hold_tb: +iin=AMPS and +thold=SECONDS are needed");
        if (!(iin_a > 0.0) || !(thold_s * 1.0e9 > READ_DELAY_NS + WINDOW_NS))
            $fatal(1, "memory_model_hold_tb: iin %g A or thold %g s out of range", iin_a, thold_s);
        iin    = iin_a;
        charge = 0.0;

        #(EDGE_NS) track = 1'b0;
        #(READ_DELAY_NS) read = 1'b1;
        #(thold_s * 1.0e9 - READ_DELAY_NS - WINDOW_NS + SAMPLE_NS / 2.0);
        repeat ($rtoi(WINDOW_NS / SAMPLE_NS)) begin
            charge = charge + iout * SAMPLE_NS;
            #(SAMPLE_NS);
        end
        read = 1'b0;

        $display("iout_mean_a = %.9e", charge / WINDOW_NS);
        $display("error_signed_pct = %.9e", 100.0 * charge / WINDOW_NS / iin_a);
        $display("memory_model_hold_tb: done");
        $finish;
    end

endmodule
