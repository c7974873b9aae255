// ============================================================================
// phase_sequencer.sv  Track, hold and read phases from led_en
// ============================================================================
`timescale 1ns/1ps

module phase_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic led_en,
    input  logic keep_req,
    output logic track,
    output logic read,
    output logic led_on,
    output logic keep
);

    localparam int TRACK_TICKS_MIN = 25;
    localparam int LED_TICKS_MAX   = 1000;
    localparam int TAIL_TICKS      = 2;
    localparam int DROP_SYNC_TICKS = 2;
    localparam int TICK_BITS       = $clog2(LED_TICKS_MAX + 2);

    // State encoding
    // Bit 0 is track and bit 1 is read. No state sets both, and each output
    // is a flip-flop, so neither can glitch or overlap the other.
    localparam logic [2:0] HOLD  = 3'b000;
    localparam logic [2:0] TRACK = 3'b001;
    localparam logic [2:0] READ  = 3'b010;
    localparam logic [2:0] GUARD = 3'b100;
    localparam logic [2:0] TAIL  = 3'b110;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // led_en synchroniser
    logic [1:0] led_sync;
    logic       led_request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) led_sync <= 2'b00;
        else          led_sync <= {led_sync[0], led_en};

    assign led_request = led_sync[1];

    // keep_req synchroniser
    // Cleared by rst_n itself, unlike led_sync, so that it has sampled
    // keep_req twice by the release of reset_n, where keep takes the
    // request. It clears to 1, the setting that keep holds in reset.
    logic [1:0] keep_sync;
    logic       keep_request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) keep_sync <= 2'b11;
        else        keep_sync <= {keep_sync[0], keep_req};

    assign keep_request = keep_sync[1];

    // Arming register
    // armed is cleared by led_en low without a clock, so a fall of the pin
    // keeps the LED dark for the rest of the window even when the pin is high
    // again before led_sync has seen it. It is loaded with 1 only in TRACK
    // with led_request high and holds its value in every other state. A
    // release of the clear therefore finds armed_next at the 0 that armed
    // holds, except after a low shorter than the synchroniser delay in
    // TRACK. There led_enable stays low for at least two more ticks and
    // armed reaches the state machine only through drop_sync.
    logic arm_clear_n;
    logic armed;
    logic armed_next;

    assign arm_clear_n = reset_n && led_en;

    always_ff @(posedge clk or negedge arm_clear_n)
        if (!arm_clear_n) armed <= 1'b0;
        else              armed <= armed_next;

    // Drop synchroniser
    // Brings a clear of armed to the state machine, which ends READ on it
    // even when led_request never fell.
    logic [1:0] drop_sync;
    logic       led_dropped;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) drop_sync <= 2'b00;
        else          drop_sync <= {drop_sync[0], !armed};

    assign led_dropped = drop_sync[1];

    // State machine
    // Keep Yosys from re-encoding the state, which would turn track and read
    // into decodes of several bits. expired is set by the on-time limit and
    // holds off the next sample until led_en has been seen low, by either
    // synchroniser.
    (* fsm_encoding = "none" *)
    logic [2:0]           state;
    logic [2:0]           state_next;
    logic [TICK_BITS-1:0] ticks;
    logic                 led_enable;
    logic                 enable_next;
    logic                 expired;
    logic                 expired_next;

    // Next state
    always_comb begin
        state_next   = state;
        enable_next  = led_enable;
        expired_next = expired && led_request && !led_dropped;
        armed_next   = armed;

        case (state)
            TRACK: begin
                armed_next = led_request;
                if (led_request && !expired && ticks >= TRACK_TICKS_MIN)
                    state_next = HOLD;
            end

            // A sample whose led_en has already fallen still raises read,
            // so the falling ticks run as for a full pulse.
            HOLD:
                state_next = led_request ? READ : TAIL;

            // led_on rises one tick into READ, so the on-time limit is
            // reached when READ has lasted one tick more than LED_TICKS_MAX.
            // led_dropped shows armed as it was two ticks earlier, so it is
            // taken only once it describes this window, from the third edge
            // after the sampling edge.
            READ:
                if (!led_request || (led_dropped && ticks >= DROP_SYNC_TICKS)) begin
                    state_next  = TAIL;
                    enable_next = 1'b0;
                end else if (ticks > LED_TICKS_MAX) begin
                    state_next   = TAIL;
                    enable_next  = 1'b0;
                    expired_next = 1'b1;
                end else begin
                    enable_next = 1'b1;
                end

            TAIL:
                if (ticks >= TAIL_TICKS)
                    state_next = GUARD;

            GUARD:
                state_next = TRACK;

            default:
                state_next = TRACK;
        endcase
    end

    // State and tick registers
    // ticks holds the number of clock edges the present state has lasted.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= TRACK;
            ticks      <= '0;
            led_enable <= 1'b0;
            expired    <= 1'b0;
        end else begin
            state      <= state_next;
            led_enable <= enable_next;
            expired    <= expired_next;

            if (state_next != state)
                ticks <= 1;
            else if (ticks != '1)
                ticks <= ticks + 1'b1;
        end

    // Keep-alive setting
    // keep moves only with the rise of track, so a change of keep-alive
    // current is sampled in full by the next sample and never falls in hold
    // or read. ticks is zero only up to the first edge after reset. No
    // request touches ticks or the state, so the LED windows are those of
    // a steady keep_req.
    logic keep_load;

    assign keep_load = (state_next == TRACK && state != TRACK) || ticks == '0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)       keep <= 1'b1;
        else if (keep_load) keep <= keep_request;

    // Outputs
    // led_on is gated by the raw pin, so the LED goes off with led_en even
    // when the clock has stopped. armed keeps it off until the next sample.
    // armed changes at a clock edge only in TRACK, where led_enable is low,
    // so no edge moves two inputs of the gate.
    assign track  = state[0];
    assign read   = state[1];
    assign led_on = led_enable && armed && led_en;

endmodule
