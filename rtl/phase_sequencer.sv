// ============================================================================
// phase_sequencer.sv  Track, hold and read phases from led_en
// ============================================================================
`timescale 1ns/1ps

module phase_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic led_en,
    output logic track,
    output logic read,
    output logic led_on
);

    localparam int TRACK_TICKS_MIN = 25;
    localparam int LED_TICKS_MAX   = 1000;
    localparam int TAIL_TICKS      = 2;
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

    // State machine
    // Keep Yosys from re-encoding the state, which would turn track and read
    // into decodes of several bits. expired is set by the on-time limit and
    // holds off the next sample until led_en has been seen low.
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
        expired_next = expired && led_request;

        case (state)
            TRACK:
                if (led_request && !expired && ticks >= TRACK_TICKS_MIN)
                    state_next = HOLD;

            // A sample whose led_en has already fallen still raises read,
            // so the falling ticks run as for a full pulse.
            HOLD:
                state_next = led_request ? READ : TAIL;

            // led_on rises one tick into READ, so the on-time limit is
            // reached when READ has lasted one tick more than LED_TICKS_MAX.
            READ:
                if (!led_request) begin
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

    // Outputs
    // led_on is gated by the raw pin, so the LED goes off with led_en even
    // when the clock has stopped.
    assign track  = state[0];
    assign read   = state[1];
    assign led_on = led_enable && led_en;

endmodule
