// ============================================================================
// memory_model_ambient_tb.sv  LED cycles of the model under a sine ambient
// ============================================================================
`timescale 1ns/1ps

module memory_model_ambient_tb #(
    parameter real CG_F         = 5.30e-12,
    parameter real N_UT_V       = 0.0515,
    parameter real I_SPEC_A     = 20.2e-6,
    parameter real COPY_SHARE   = 0.00502,
    parameter real INJECTION_V  = -0.251e-3,
    parameter real LEAK_G_A     = -1.96e-12,
    parameter real TIME_STEP_NS = 10.0
);

    // Timing of benches/channel.sp, from the sampling edge
    // The edge and the window sit half a nanosecond off the model's steps,
    // and the input changes a quarter of a step after them, so no two
    // events of the model and the bench ever share a time.
    localparam real TRACK_NS      = 30000.0;
    localparam real EDGE_NS       = 0.5;
    localparam real READ_DELAY_NS = 1000.0;
    localparam real LED_DELAY_NS  = 2000.0;
    localparam real LED_NS        = 95500.0;
    localparam real LED_EDGE_NS   = 1000.0;
    localparam real READ_AFTER_NS = 4500.0;
    localparam real STIMULUS_NS   = 2.5;
    localparam real MATH_PI       = 3.14159265358979323846;

    real  iin;
    real  iout;
    logic track = 1'b1;
    logic read  = 1'b0;

    real  ambient_a;
    real  amplitude_a;
    real  frequency_hz;
    real  pulse_a;
    real  gain;
    real  held_spread;
    integer phases;

    real  edge_ns;
    real  phase_rad;
    real  sine_on;
    real  reference_a;
    real  mean_a;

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
    // Photocurrent
    // ------------------------------------------------------------------------
    // LED current with the 1 us edges of the LED driver
    function automatic real led_current(input real time_ns);
        real rise, fall;
        rise = (time_ns - edge_ns - LED_DELAY_NS) / LED_EDGE_NS;
        fall = (time_ns - edge_ns - LED_DELAY_NS - LED_NS) / LED_EDGE_NS;
        rise = (rise < 0.0) ? 0.0 : ((rise > 1.0) ? 1.0 : rise);
        fall = (fall < 0.0) ? 0.0 : ((fall > 1.0) ? 1.0 : fall);
        return pulse_a * (rise - fall);
    endfunction

    function automatic real photocurrent(input real time_ns);
        real sine;
        sine = $sin(2.0 * MATH_PI * frequency_hz * (time_ns - edge_ns) * 1.0e-9 + phase_rad);
        return gain * (ambient_a + sine_on * amplitude_a * sine + led_current(time_ns));
    endfunction

    initial begin
        iin = 0.0;
        #(STIMULUS_NS);
        forever begin
            iin = photocurrent($realtime);
            #(TIME_STEP_NS);
        end
    end

    // ------------------------------------------------------------------------
    // One LED cycle
    // ------------------------------------------------------------------------
    // Track, the sampling edge, read and the LED window, and back to track.
    // The result is the mean OUT current over the second half of the LED
    // window, as the channel's pulse figure takes it. A channel whose M4
    // copies G with a gain error holds (1 + held_spread) times the model's
    // held current, which is iin - iout in read.
    task automatic led_cycle(output real window_mean_a);
        real charge, start_ns, slice_ns;
        integer slices;
        slice_ns = TIME_STEP_NS;
        start_ns = edge_ns + LED_DELAY_NS + LED_NS / 2.0;
        slices   = $rtoi(LED_NS / 2.0 / slice_ns);

        track = 1'b1;
        #(edge_ns - $realtime) track = 1'b0;
        #(READ_DELAY_NS) read = 1'b1;
        #(start_ns - $realtime + slice_ns / 2.0);
        charge = 0.0;
        repeat (slices) begin
            charge = charge + (iout - held_spread * (iin - iout)) * slice_ns;
            #(slice_ns);
        end
        window_mean_a = charge / (slices * slice_ns);

        #(edge_ns + LED_DELAY_NS + LED_NS + READ_AFTER_NS - $realtime) read = 1'b0;
        track = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Reference and phases
    // ------------------------------------------------------------------------
    // The first cycle runs without the sine. Every later cycle starts its
    // sine at phase 360 k / phases at its own sampling edge, after a track
    // window long enough for the memory to forget the cycle before.
    initial begin
        if (!$value$plusargs("ambient=%f", ambient_a) ||
            !$value$plusargs("amplitude=%f", amplitude_a) ||
            !$value$plusargs("frequency=%f", frequency_hz) ||
            !$value$plusargs("pulse=%f", pulse_a) ||
            !$value$plusargs("gain=%f", gain) ||
            !$value$plusargs("held_spread=%f", held_spread) ||
            !$value$plusargs("phases=%d", phases))
            $fatal(1, "memory_model_ambient_tb: +ambient, +amplitude, +frequency, +pulse, +gain, +held_spread and +phases are needed");
        if (!(ambient_a > amplitude_a) || !(amplitude_a > 0.0) || !(frequency_hz > 0.0) ||
            !(gain > 0.0) || phases < 1)
            $fatal(1, "memory_model_ambient_tb: ambient %g A, amplitude %g A, frequency %g Hz, gain %g or %0d phases out of range",
                   ambient_a, amplitude_a, frequency_hz, gain, phases);

        edge_ns   = TRACK_NS + EDGE_NS;
        phase_rad = 0.0;
        sine_on   = 0.0;
        led_cycle(reference_a);
        $display("reference_a = %.9e", reference_a);

        sine_on = 1.0;
        for (int k = 0; k < phases; k++) begin
            edge_ns   = $realtime + TRACK_NS;
            phase_rad = 2.0 * MATH_PI * k / phases;
            led_cycle(mean_a);
            $display("residue_%0d_a = %.9e", k, mean_a - reference_a);
        end

        $display("memory_model_ambient_tb: done");
        $finish;
    end

endmodule
