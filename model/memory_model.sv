// ============================================================================
// memory_model.sv  Real-number model of the ambient memory
// ============================================================================
`timescale 1ns/1ps

module memory_model #(
    // Defaults are the tt parameters of make model-records at commit
    // 665abad. The model bench overrides each of them at its corner.
    parameter real CG_F         = 5.30e-12,  // capacitance on G
    parameter real N_UT_V       = 0.0515,    // slope factor times kT/q, M3
    parameter real I_SPEC_A     = 20.2e-6,   // specific current, M3
    parameter real COPY_SHARE   = 0.00502,   // step part that scales with current
    parameter real INJECTION_V  = -0.251e-3, // step part that is a voltage on G
    parameter real LEAK_G_A     = -1.96e-12, // current into G while it floats
    parameter real TIME_STEP_NS = 10.0
) (
    input  real  iin,
    input  logic track,
    input  logic read,
    output real  iout
);

    localparam real CURRENT_FLOOR_A = 1.0e-12;

    real memory_current;
    real held_current;

    // ------------------------------------------------------------------------
    // Device equations
    // ------------------------------------------------------------------------
    // gm/Id of M3 from the EKV interpolation between weak and strong inversion
    function automatic real gm_over_id(input real current);
        real level;
        level = ((current > CURRENT_FLOOR_A) ? current : CURRENT_FLOOR_A) / I_SPEC_A;
        return 2.0 / (N_UT_V * (1.0 + $sqrt(1.0 + 4.0 * level)));
    endfunction

    // Track loop time constant, CG over gm of M3
    function automatic real track_tau_s(input real current);
        real bias;
        bias = (current > CURRENT_FLOOR_A) ? current : CURRENT_FLOOR_A;
        return CG_F / (gm_over_id(bias) * bias);
    endfunction

    // Held current lost from track to read, for a tracked current
    function automatic real step_current(input real current);
        return current * (COPY_SHARE + gm_over_id(current) * INJECTION_V);
    endfunction

    // ------------------------------------------------------------------------
    // Track, sampling edge and hold
    // ------------------------------------------------------------------------
    // In track M3 settles to the input at first order. In hold G moves at
    // LEAK_G_A / CG, and a rise of G lowers the PMOS current by gm dV(G).
    initial begin
        memory_current = 0.0;
        held_current   = 0.0;
    end

    always #(TIME_STEP_NS) begin
        real dt;
        dt = TIME_STEP_NS * 1.0e-9;

        if (track)
            memory_current = iin + (memory_current - iin) * $exp(-dt / track_tau_s(iin));
        else
            held_current = held_current
                         * $exp(-gm_over_id(held_current) * LEAK_G_A / CG_F * dt);
    end

    always @(negedge track)
        held_current = memory_current - step_current(memory_current);

    // ------------------------------------------------------------------------
    // Output
    // ------------------------------------------------------------------------
    // In read the next stage delivers the M2 copy less the held current.
    always @* iout = read ? iin - held_current : 0.0;

endmodule
