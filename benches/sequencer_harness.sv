// ============================================================================
// sequencer_harness.sv  Sequencer for d_cosim, keep carried inverted
// ============================================================================
`timescale 1ns/1ps

module sequencer_harness (
    input  logic clk,
    input  logic rst_n,
    input  logic led_en,
    input  logic keep_req,
    output logic track,
    output logic read,
    output logic led_on,
    output logic keep_n
);

    logic keep;

    phase_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .led_en   (led_en),
        .keep_req (keep_req),
        .track    (track),
        .read     (read),
        .led_on   (led_on),
        .keep     (keep)
    );

    // d_cosim holds every output at zero until Icarus reports, and Icarus
    // sees no edge of rst_n at time 0. keep leaves inverted and its bridge
    // inverts it back, so the operating point has the high setting that
    // reset sets, as on a chip long out of reset.
    assign keep_n = !keep;

endmodule
