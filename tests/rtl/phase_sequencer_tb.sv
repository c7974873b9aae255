// ============================================================================
// phase_sequencer_tb.sv  Self-checking Icarus testbench of phase_sequencer
// ============================================================================
`timescale 1ns/1ps

module phase_sequencer_tb;

    localparam int TRACK_TICKS_MIN = 25;
    localparam int LED_TICKS_MAX   = 1000;
    localparam int HALF_PERIOD     = 500;
    localparam int TIMEOUT_TICKS   = 1200;

    // led_en is changed at a falling clock edge, so it reaches the state
    // machine at the third rising edge after the change (tick 0).
    localparam int SYNC_TICKS = 3;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic led_en = 1'b0;
    logic track;
    logic read;
    logic led_on;

    logic clock_running  = 1'b1;
    logic reset_released = 1'b0;
    int   passed          = 0;
    int   failed          = 0;
    int   unknown_outputs = 0;
    int   clock_edges     = 0;
    int   track_ticks     = 0;
    int   sample_ticks    = 0;
    int   samples         = 0;

    // LED-off times, in ticks, of the short-low cases
    int   low_cases[7]    = '{1, 2, 3, 4, 24, 25, 40};

    phase_sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .led_en (led_en),
        .track  (track),
        .read   (read),
        .led_on (led_on)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    always #HALF_PERIOD if (clock_running) clk = !clk;

    always @(posedge clk) clock_edges++;

    // ------------------------------------------------------------------------
    // Check helpers
    // ------------------------------------------------------------------------
    task automatic record(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20) $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // An x in an expected value is a don't-care.
    task automatic expect_outputs(input logic [2:0] expected, input string what);
        record({track, read, led_on} ==? expected,
               $sformatf("%s: track read led_on = %b, expected %b", what,
                         {track, read, led_on}, expected));
    endtask

    task automatic wait_ticks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Continuous monitors
    // ------------------------------------------------------------------------
    always @(track or read)
        if (track === 1'b1 && read === 1'b1)
            record(1'b0, "track and read high together");

    // The clock process reads track before the edge updates it, so
    // track_ticks ends as the number of edges that track was high.
    always @(posedge clk)
        if (track === 1'b1) track_ticks++;

    always @(posedge track) track_ticks = 0;

    always @(negedge track) begin
        samples++;
        sample_ticks = track_ticks;
        record(track_ticks >= TRACK_TICKS_MIN,
               $sformatf("sampling edge after %0d ticks of track", track_ticks));
    end

    // Icarus 13 returns 1 from $isunknown for some concatenations of known
    // bits, so the reduction XOR is used instead.
    always @(track or read or led_on or posedge clk)
        if (reset_released && (^{track, read, led_on}) === 1'bx) begin
            unknown_outputs++;
            record(1'b0, $sformatf("unknown output after reset, track read led_on = %b",
                                   {track, read, led_on}));
        end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    // Ticks 0 to 2 after a sampling edge
    task automatic expect_rising_ticks(input string what);
        expect_outputs(3'b000, {what, ", tick 0"});
        wait_ticks(1);
        expect_outputs(3'b010, {what, ", tick 1"});
        wait_ticks(1);
        expect_outputs(3'b011, {what, ", tick 2"});
    endtask

    // Raise led_en with track settled, and check the rising ticks
    task automatic check_rise(input string what);
        led_en = 1'b1;
        wait_ticks(SYNC_TICKS - 1);
        expect_outputs(3'b100, {what, ", before tick 0"});
        wait_ticks(1);
        expect_rising_ticks(what);
    endtask

    // Drop led_en with the LED on, raise it again after low_ticks (zero
    // keeps it low), and check the falling ticks
    task automatic check_fall(input int low_ticks, input string what);
        led_en = 1'b0;
        #1 expect_outputs(3'b010, {what, ", led_on with led_en"});

        for (int k = 1; k <= SYNC_TICKS + 3 || k <= low_ticks; k++) begin
            @(negedge clk);
            case (k - SYNC_TICKS)
                -2, -1:  expect_outputs(3'b01x, {what, ", before tick 0"});
                0:       expect_outputs(3'b010, {what, ", tick 0"});
                1:       expect_outputs(3'b010, {what, ", tick 1"});
                2:       expect_outputs(3'b000, {what, ", tick 2"});
                3:       expect_outputs(3'b100, {what, ", tick 3"});
                default: ;
            endcase
            if (k == low_ticks) led_en = 1'b1;
        end
    endtask

    // Wait for the next sampling edge with led_en high, check how long track
    // was high (unless expected_ticks is 0), and check the rising ticks
    task automatic check_sample(input int expected_ticks, input string what);
        int count = 0;

        while (track === 1'b1 && count < TIMEOUT_TICKS) begin
            @(negedge clk);
            count++;
        end

        record(track === 1'b0, {what, ", sampling edge reached"});
        if (expected_ticks > 0)
            record(sample_ticks == expected_ticks,
                   $sformatf("%s: sampling edge after %0d ticks of track, expected %0d",
                             what, sample_ticks, expected_ticks));
        expect_rising_ticks(what);
    endtask

    // Pulse led_en high for high_ticks with track settled; the LED must
    // stay off and the phases must return to track
    task automatic check_high_pulse(input int high_ticks);
        string what = $sformatf("led_en high %0d ticks", high_ticks);

        led_en = 1'b1;
        for (int k = 1; k <= high_ticks + SYNC_TICKS + 3; k++) begin
            @(negedge clk);
            if (k < SYNC_TICKS)
                expect_outputs(3'b100, {what, ", before tick 0"});
            else if (k == SYNC_TICKS)
                expect_outputs(3'b000, {what, ", tick 0"});
            else if (k <= high_ticks + SYNC_TICKS + 1)
                expect_outputs(3'b010, {what, ", read"});
            else if (k == high_ticks + SYNC_TICKS + 2)
                expect_outputs(3'b000, {what, ", read falls"});
            else
                expect_outputs(3'b100, {what, ", track rises"});
            if (k == high_ticks) led_en = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------
    initial begin
        string what;
        int    expected_ticks;
        int    on_ticks;
        int    edges_before;
        int    samples_before;

        $timeformat(-6, 3, " us", 0);

        // Reset test
        #10 rst_n = 1'b0;
        #10 expect_outputs(3'b100, "reset asserted without a clock edge");
        record(clock_edges == 0, "reset test ran before the first clock edge");
        wait_ticks(3);
        rst_n          = 1'b1;
        reset_released = 1'b1;
        wait_ticks(40);
        expect_outputs(3'b100, "idle after reset");

        // Normal tick table
        check_rise("normal pulse");
        wait_ticks(20);
        expect_outputs(3'b011, "normal pulse, LED on");
        check_fall(0, "normal pulse");
        wait_ticks(40);

        // Short LED-off times
        check_rise("first pulse");
        foreach (low_cases[i]) begin
            what           = $sformatf("led_en low %0d ticks", low_cases[i]);
            expected_ticks = low_cases[i] - 3;
            if (expected_ticks < TRACK_TICKS_MIN) expected_ticks = TRACK_TICKS_MIN;

            wait_ticks(10);
            check_fall(low_cases[i], what);
            check_sample(expected_ticks, what);
        end
        wait_ticks(10);
        check_fall(0, "last pulse");
        wait_ticks(40);

        // Short LED-on times
        check_high_pulse(1);
        wait_ticks(40);
        check_high_pulse(2);
        wait_ticks(40);

        // On-time limit
        check_rise("long pulse");
        on_ticks = 1;
        while (led_on === 1'b1 && on_ticks < TIMEOUT_TICKS) begin
            @(negedge clk);
            if (led_on === 1'b1) on_ticks++;
        end
        record(on_ticks == LED_TICKS_MAX,
               $sformatf("long pulse: led_on high for %0d ticks, expected %0d",
                         on_ticks, LED_TICKS_MAX));
        expect_outputs(3'b010, "long pulse, tick 0");
        wait_ticks(1);
        expect_outputs(3'b010, "long pulse, tick 1");
        wait_ticks(1);
        expect_outputs(3'b000, "long pulse, tick 2");
        wait_ticks(1);
        expect_outputs(3'b100, "long pulse, tick 3");
        samples_before = samples;
        wait_ticks(100);
        record(samples == samples_before, "long pulse: no sample until led_en falls");
        expect_outputs(3'b100, "long pulse, waiting for led_en to fall");
        led_en = 1'b0;
        wait_ticks(2);
        check_rise("pulse after the on-time limit");

        // Stopped clock
        wait_ticks(10);
        #1 clock_running = 1'b0;
        edges_before = clock_edges;
        #2000 led_en = 1'b0;
        #10 expect_outputs(3'b010, "clock stopped, led_on with led_en");
        record(clock_edges == edges_before, "clock stopped, no clock edge");
        #2000 clock_running = 1'b1;
        wait_ticks(SYNC_TICKS + 3);
        expect_outputs(3'b100, "clock restarted, back to track");
        wait_ticks(40);

        // Reset with the LED on
        check_rise("pulse before reset");
        wait_ticks(5);
        #100 rst_n = 1'b0;
        edges_before = clock_edges;
        #10 expect_outputs(3'b100, "reset asserted with the LED on");
        record(clock_edges == edges_before, "reset with the LED on, no clock edge");
        wait_ticks(3);
        rst_n = 1'b1;
        check_sample(0, "first pulse after reset");
        wait_ticks(5);
        check_fall(0, "first pulse after reset");
        wait_ticks(10);

        // Result
        $display("sequencer.failures = %0d", failed);
        $display("sequencer.unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_test: %0d passed, %0d failed", passed, failed);

        // $finish_and_return is an Icarus task, used so that vvp exits with
        // status 1 after the closing line.
        if (failed != 0) $finish_and_return(1);
        $finish;
    end

    // Watchdog
    initial begin
        #10ms;
        record(1'b0, "watchdog expired");
        $display("sequencer_test: %0d passed, %0d failed", passed, failed);
        $finish_and_return(1);
    end

endmodule
