// ============================================================================
// phase_sequencer_tb.sv  Self-checking bench of the sequencer and model
// ============================================================================
`timescale 1ns/1ps

module phase_sequencer_tb;

    localparam int TRACK_TICKS_MIN = 25;
    localparam int LED_TICKS_MAX   = 1000;
    localparam int HALF_PERIOD     = 500;
    localparam int PERIOD          = 2 * HALF_PERIOD;
    localparam int TIMEOUT_TICKS   = 1200;

    // led_en is changed at a falling clock edge, so it reaches the state
    // machine at the third rising edge after the change (tick 0).
    localparam int SYNC_TICKS = 3;

    // A fall of led_en reaches the state machine after SYNC_TICKS, and read
    // falls two ticks later, so read may be high with the LED dark for at
    // most this many clock edges.
    localparam int READ_DARK_TICKS_MAX = SYNC_TICKS + 3;

    // LED and ambient
    localparam real LED_CURRENT_A    = 1.0e-6;
    localparam real LED_EDGE_NS      = 1000.0;
    localparam real STEP_NS          = 10.0;
    localparam real LED_STEP_A       = LED_CURRENT_A * STEP_NS / LED_EDGE_NS;
    localparam real IOUT_TOLERANCE_A = 100.0e-9;
    localparam int  AMBIENT_LEVELS   = 6;

    // The second half of a shorter window still holds part of the LED's
    // 1 us edge, so only windows of this length or longer are judged.
    localparam real FULL_WINDOW_NS   = 4000.0;
    localparam int  FULL_WINDOWS_MIN = 30;

    // Keep-alive current into IN in each setting
    localparam real KEEP_HIGH_A = 1.0e-6;
    localparam real KEEP_LOW_A  = 6.0e-9;

    // reset_n is released two edges after rst_n, and keep takes keep_req
    // at the next edge. keep_req reaches keep at the second edge after a
    // change, so a change closer than this to an edge may go either way.
    localparam int RELEASE_TICKS      = 3;
    localparam int KEEP_SYNC_NS       = 2 * PERIOD;
    localparam int KEEP_UNCERTAIN_NS  = 20;
    localparam int IDLE_TICKS         = 40;

    // Random led_en timing
    localparam int RANDOM_SEED      = 20250;
    localparam int RANDOM_CYCLES    = 80;
    localparam int KEEP_RANDOM_SEED = 4711;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic led_en = 1'b0;
    logic keep_req = 1'b1;
    logic track;
    logic read;
    logic led_on;
    logic keep;

    real  ambient_a = 1.0e-6;
    real  led_a     = 0.0;
    real  iin;
    real  iout;
    real  ambient_levels_a[AMBIENT_LEVELS] = '{1.0e-6, 5.0e-6, 2.0e-6, 4.0e-6, 11.0e-6, 0.1e-6};
    int   ambient_index = 0;

    logic clock_running   = 1'b1;
    logic reset_asserted  = 1'b0;
    logic led_blocked     = 1'b0;
    int   passed          = 0;
    int   failed          = 0;
    int   unknown_outputs = 0;
    int   clock_edges     = 0;
    int   track_ticks     = 0;
    int   sample_ticks    = 0;
    int   samples         = 0;
    int   read_dark_ticks = 0;
    integer random_state  = RANDOM_SEED;

    // Keep requests
    realtime clock_edge_ns      = -1.0;
    realtime track_rise_ns      = -1.0;
    realtime release_edge_ns    = -1.0;
    realtime request_ns         = -1.0e9;
    realtime request_before_ns  = -1.0e9;
    int      release_edges      = 0;
    int      keep_changes       = 0;
    int      requests_in_state[5];
    logic    keep_chatter       = 1'b0;
    integer  keep_random_state  = KEEP_RANDOM_SEED;
    logic [2:0] trace[$];
    logic [2:0] reference_trace[$];

    // LED windows
    logic window_open     = 1'b0;
    logic window_cut      = 1'b0;
    real  window_start_ns = 0.0;
    int   window_level    = 0;
    real  window_samples_a[$];
    int   windows_checked = 0;
    int   windows_at_level[AMBIENT_LEVELS];

    // LED-off times, in ticks, of the short-low cases
    int   low_cases[7]    = '{1, 2, 3, 4, 24, 25, 40};

    // LED-off times and request leads, in ticks, of the keep cases
    int   keep_low_cases[4]  = '{2, 4, 24, 40};
    int   keep_lead_cases[3] = '{1, 10, 24};

    phase_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .led_en   (led_en),
        .keep_req (keep_req),
        .track    (track),
        .read     (read),
        .led_on   (led_on),
        .keep     (keep)
    );

    memory_model memory (
        .iin   (iin),
        .track (track),
        .read  (read),
        .iout  (iout)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    always #HALF_PERIOD if (clock_running) clk = !clk;

    always @(posedge clk) clock_edges++;

    // ------------------------------------------------------------------------
    // Photodiode current
    // ------------------------------------------------------------------------
    // The ambient moves to the next level each time track rises, the LED
    // current follows led_on with 1 us ramps, and the keep-alive current
    // follows keep. iin and the iout samples are updated at the middle of
    // each model step, away from the model's own updates.
    always @(posedge track)
        if (reset_asserted) begin
            ambient_index = (ambient_index + 1) % AMBIENT_LEVELS;
            ambient_a     = ambient_levels_a[ambient_index];
        end

    function automatic real keep_alive_a();
        return (keep === 1'b0) ? KEEP_LOW_A : KEEP_HIGH_A;
    endfunction

    initial begin
        iin = ambient_a + led_a + keep_alive_a();
        #(STEP_NS / 2);
        forever begin
            if (window_open) window_samples_a.push_back(iout);

            if (led_on === 1'b1)
                led_a = (led_a + LED_STEP_A < LED_CURRENT_A) ? led_a + LED_STEP_A : LED_CURRENT_A;
            else
                led_a = (led_a - LED_STEP_A > 0.0) ? led_a - LED_STEP_A : 0.0;
            iin = ambient_a + led_a + keep_alive_a();

            #(STEP_NS);
        end
    end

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

    // Ends the present window and waits for the next sampling edge
    task automatic next_sample();
        wait_ticks(10);
        led_en = 1'b0;
        wait_ticks(40);
        led_en = 1'b1;
        wait_ticks(SYNC_TICKS - 1);
        while (track === 1'b1) @(negedge clk);
    endtask

    // Uniform integer in [low, high] from the seeded generator
    function automatic int random_between(input int low, input int high);
        int value;
        value = $random(random_state);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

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
    always @(track or read or led_on or keep or posedge clk)
        if (reset_asserted && (^{track, read, led_on, keep}) === 1'bx) begin
            unknown_outputs++;
            record(1'b0, $sformatf("unknown output after reset, track read led_on keep = %b",
                                   {track, read, led_on, keep}));
        end

    // led_on falls with led_en, clock or no clock, and stays low until the
    // next sampling edge.
    always @(negedge led_en) begin
        led_blocked = 1'b1;
        #1 record(led_on === 1'b0, "led_on still high 1 ns after led_en fell");
    end

    always @(negedge track) led_blocked = 1'b0;

    always @(posedge led_on)
        record(!led_blocked && led_en === 1'b1,
               "led_on rose after a fall of led_en with no sample since");

    // A fall of led_en, even one too short for the synchroniser, ends READ.
    always @(posedge clk)
        if (read === 1'b1 && led_on !== 1'b1) begin
            read_dark_ticks++;
            if (read_dark_ticks == READ_DARK_TICKS_MAX + 1)
                record(1'b0, $sformatf("read high with the LED dark for more than %0d ticks",
                                       READ_DARK_TICKS_MAX));
        end else begin
            read_dark_ticks = 0;
        end

    // keep moves only at the edge that raises track, at the release of
    // reset, and to 1 when reset is asserted. Both outputs change in one
    // time step, so the check waits 1 ps for the other.
    always @(posedge clk) begin
        clock_edge_ns = $realtime;
        if (rst_n === 1'b1) begin
            release_edges++;
            if (release_edges == RELEASE_TICKS) begin
                release_edge_ns = $realtime;
                #0.001 check_keep_taken("the release of reset");
            end
        end
    end

    always @(negedge rst_n) release_edges = 0;

    always @(posedge track) begin
        track_rise_ns = $realtime;
        if (reset_asserted && rst_n === 1'b1)
            #0.001 check_keep_taken("a rise of track");
    end

    always @(keep_req) begin
        request_before_ns = request_ns;
        request_ns        = $realtime;
    end

    always @(keep)
        if (reset_asserted) begin
            realtime changed_ns;

            changed_ns = $realtime;
            keep_changes++;
            #0.001;
            if (rst_n === 1'b0)
                record(keep === 1'b1, $sformatf("keep went to %b in reset", keep));
            else if (changed_ns != release_edge_ns)
                record(changed_ns == track_rise_ns && changed_ns == clock_edge_ns,
                       $sformatf("keep changed to %b at %t, where track did not rise",
                                 keep, changed_ns));
        end

    // keep must hold keep_req where the last change of keep_req is older
    // than the synchroniser, and its earlier value where it is younger.
    task automatic check_keep_taken(input string where);
        realtime age_ns        = $realtime - request_ns;
        realtime age_before_ns = $realtime - request_before_ns;

        if (age_ns > KEEP_SYNC_NS + KEEP_UNCERTAIN_NS)
            record(keep === keep_req,
                   $sformatf("keep = %b at %s, keep_req = %b for %0.1f us",
                             keep, where, keep_req, age_ns / 1000.0));
        else if (age_ns < KEEP_SYNC_NS - KEEP_UNCERTAIN_NS
                 && age_before_ns > KEEP_SYNC_NS + KEEP_UNCERTAIN_NS)
            record(keep === !keep_req,
                   $sformatf("keep = %b at %s, %0.1f us after keep_req changed to %b",
                             keep, where, age_ns / 1000.0, keep_req));
    endtask

    // Mean of iout over the second half of each full LED window
    always @(negedge rst_n) window_cut = 1'b1;

    always @(led_on)
        if (led_on === 1'b1 && !window_open) begin
            window_open     = 1'b1;
            window_cut      = 1'b0;
            window_start_ns = $realtime;
            window_level    = ambient_index;
            window_samples_a.delete();
        end else if (led_on !== 1'b1 && window_open) begin
            window_open = 1'b0;
            if (!window_cut && rst_n === 1'b1 && $realtime - window_start_ns >= FULL_WINDOW_NS)
                check_window();
        end

    task automatic check_window();
        int  count = window_samples_a.size();
        real sum   = 0.0;
        real mean_a;

        for (int i = count / 2; i < count; i++) sum += window_samples_a[i];
        mean_a = sum / (count - count / 2);

        windows_checked++;
        windows_at_level[window_level]++;
        record(mean_a >= LED_CURRENT_A - IOUT_TOLERANCE_A
               && mean_a <= LED_CURRENT_A + IOUT_TOLERANCE_A,
               $sformatf("LED window of %0.1f us over %0.2f uA of ambient: mean iout %0.2f nA",
                         ($realtime - window_start_ns) / 1000.0,
                         ambient_levels_a[window_level] * 1.0e6, mean_a * 1.0e9));
    endtask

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
    // keeps it low), and check the falling ticks. With glitch_ns set, led_en
    // is low for that long inside the first tick instead, too short for the
    // synchroniser, and the ticks are the same.
    task automatic check_fall(input int low_ticks, input string what, input int glitch_ns = 0);
        led_en = 1'b0;
        #1 expect_outputs(3'b010, {what, ", led_on with led_en"});
        if (glitch_ns > 0) begin
            #(glitch_ns - 1) led_en = 1'b1;
            #1 expect_outputs(3'b010, {what, ", led_on after led_en returned"});
        end

        for (int k = 1; k <= SYNC_TICKS + 3 || k <= low_ticks; k++) begin
            @(negedge clk);
            case (k - SYNC_TICKS)
                -2, -1:  expect_outputs(3'b010, {what, ", before tick 0"});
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

    // Wait for track to rise within limit_ticks
    task automatic check_track_returns(input int limit_ticks, input string what);
        int count = 0;

        while (track !== 1'b1 && count < limit_ticks) begin
            @(negedge clk);
            count++;
        end
        record(track === 1'b1, $sformatf("%s, track back within %0d ticks", what, limit_ticks));
    endtask

    // Assert rst_n between clock edges, hold it for three ticks and release
    // it. The outputs must be track alone from the assertion, with no clock
    // edge, to TRACK_TICKS_MIN ticks after the release.
    task automatic check_reset(input string what);
        int edges_before;

        #100 rst_n = 1'b0;
        edges_before = clock_edges;
        #10 expect_outputs(3'b100, {what, ", reset asserted"});
        record(clock_edges == edges_before, {what, ", no clock edge before the outputs reset"});

        repeat (3) begin
            wait_ticks(1);
            expect_outputs(3'b100, {what, ", reset held"});
        end
        rst_n = 1'b1;

        repeat (TRACK_TICKS_MIN) begin
            wait_ticks(1);
            expect_outputs(3'b100, {what, ", after the release"});
        end
    endtask

    // Wait for delay_ticks falling edges, at least one, and then for a
    // random time that ends 20 ns or more from either clock edge
    task automatic random_delay(input int delay_ticks);
        wait_ticks(delay_ticks > 0 ? delay_ticks : 1);
        #(random_between(20, HALF_PERIOD - 20) + HALF_PERIOD * random_between(0, 1));
    endtask

    // Random low shorter than a tick, lengthened where its end would fall
    // within 20 ns of a clock edge
    function automatic int random_glitch_ns();
        int length_ns = random_between(20, 400);
        int end_phase = ($time + length_ns) % HALF_PERIOD;

        if (end_phase < 20 || end_phase > HALF_PERIOD - 20) length_ns += 40;
        return length_ns;
    endfunction

    // led_en high and low for random times, some of them with a low shorter
    // than a tick inside the high time. The monitors judge every cycle.
    task automatic random_cycles(input int cycles);
        int high_ticks;
        int low_ticks;
        int glitch_tick;
        int glitch_ns;
        int samples_before = samples;

        for (int c = 0; c < cycles; c++) begin
            high_ticks = (random_between(0, 9) < 7) ? random_between(35, 150)
                                                     : random_between(1, 34);
            low_ticks  = (random_between(0, 9) < 3) ? random_between(1, 3)
                                                     : random_between(4, 40);
            glitch_tick = (random_between(0, 9) < 3) ? random_between(1, high_ticks) : 0;

            led_en = 1'b1;
            if (glitch_tick > 0) begin
                random_delay(glitch_tick - 1);
                glitch_ns = random_glitch_ns();
                led_en = 1'b0;
                #(glitch_ns) led_en = 1'b1;
                random_delay(high_ticks - glitch_tick);
            end else begin
                random_delay(high_ticks - 1);
            end

            led_en = 1'b0;
            random_delay(low_ticks - 1);
        end

        record(samples - samples_before >= cycles / 2,
               $sformatf("random led_en timing: %0d samples in %0d cycles",
                         samples - samples_before, cycles));
    endtask

    // ------------------------------------------------------------------------
    // Keep requests
    // ------------------------------------------------------------------------
    function automatic int state_index(input logic [2:0] state);
        case (state)
            dut.TRACK: return 0;
            dut.HOLD:  return 1;
            dut.READ:  return 2;
            dut.TAIL:  return 3;
            dut.GUARD: return 4;
            default:   return -1;
        endcase
    endfunction

    function automatic string state_name(input int index);
        string names[5] = '{"TRACK", "HOLD", "READ", "TAIL", "GUARD"};
        return names[index];
    endfunction

    // led_en high for high_ticks and low for low_ticks, cycles times, from
    // track settled and back to it, with the phases recorded at every tick.
    // keep_req is toggled at request_tick (none at 0), and then every
    // toggle_ticks until the last cycle ends, where toggle_ticks is set.
    task automatic run_led_cycles(input int cycles, input int high_ticks, input int low_ticks,
                                  input int request_tick, input int toggle_ticks = 0);
        int cycle_ticks = high_ticks + low_ticks;
        int led_ticks   = cycles * cycle_ticks;
        int index;

        trace.delete();
        for (int k = 0; k < led_ticks + IDLE_TICKS; k++) begin
            if (k < led_ticks)
                led_en = (k % cycle_ticks) < high_ticks;

            if (request_tick > 0 && (k == request_tick
                    || (toggle_ticks > 0 && k > request_tick && k < led_ticks
                        && (k - request_tick) % toggle_ticks == 0))) begin
                keep_req = !keep_req;
                index    = state_index(dut.state);
                if (index >= 0) requests_in_state[index]++;
            end

            @(negedge clk);
            trace.push_back({track, read, led_on});
        end
    endtask

    // The phases with keep requests must be those of a steady keep_req,
    // tick by tick, so no LED window is moved, shortened or dropped. The
    // steady run is made once for each led_en timing.
    string reference_timing = "";

    task automatic check_keep_cycles(input int cycles, input int high_ticks, input int low_ticks,
                                     input int request_tick, input int toggle_ticks,
                                     input string what);
        string timing  = $sformatf("%0d x %0d/%0d", cycles, high_ticks, low_ticks);
        int    windows = 0;
        int    differs = -1;

        if (timing != reference_timing) begin
            run_led_cycles(cycles, high_ticks, low_ticks, 0);
            reference_trace  = trace;
            reference_timing = timing;

            // Icarus takes no bit of a queue element, so whole entries are compared.
            for (int k = 1; k < reference_trace.size(); k++)
                if ((reference_trace[k] & 3'b001) && !(reference_trace[k - 1] & 3'b001))
                    windows++;
            record(windows == cycles,
                   $sformatf("%s: %0d LED windows with a steady keep_req, expected %0d",
                             what, windows, cycles));
        end

        run_led_cycles(cycles, high_ticks, low_ticks, request_tick, toggle_ticks);

        foreach (trace[k])
            if (differs < 0 && trace[k] !== reference_trace[k]) differs = k;
        record(differs < 0,
               $sformatf("%s: phases differ from those of a steady keep_req from tick %0d",
                         what, differs));
        if (toggle_ticks == 0)
            record(keep === keep_req,
                   $sformatf("%s: keep = %b after the next rise of track, keep_req = %b",
                             what, keep, keep_req));
    endtask

    // Bring keep to start, assert rst_n, set keep_req to request in reset
    // and release it. keep must be 1 from the assertion, with no clock edge,
    // to the release of reset_n, and then take request. With late set,
    // keep_req is inverted one tick after the release of rst_n, too late
    // for reset_n, and the change must wait for the next rise of track.
    task automatic check_keep_reset(input logic start, input logic request, input bit late,
                                    input string what);
        int edges_before;

        if (keep !== start) begin
            keep_req = start;
            run_led_cycles(1, 16, IDLE_TICKS, 0);
        end
        record(keep === start, $sformatf("%s: keep = %b before reset", what, keep));

        #100 rst_n = 1'b0;
        edges_before = clock_edges;
        #10 record(keep === 1'b1 && clock_edges == edges_before,
                   $sformatf("%s: keep = %b at the assertion", what, keep));
        keep_req = request;

        repeat (3) begin
            wait_ticks(1);
            record(keep === 1'b1, $sformatf("%s: keep = %b in reset", what, keep));
        end
        rst_n = 1'b1;

        for (int k = 1; k < RELEASE_TICKS; k++) begin
            wait_ticks(1);
            if (late && k == 1) keep_req = !request;
            record(keep === 1'b1, $sformatf("%s: keep = %b before the release of reset_n",
                                            what, keep));
        end
        wait_ticks(1);
        record(keep === request, $sformatf("%s: keep = %b at the release of reset_n", what, keep));

        wait_ticks(IDLE_TICKS);
        record(keep === request, $sformatf("%s: keep = %b in track after reset", what, keep));
        if (late) begin
            run_led_cycles(1, 16, IDLE_TICKS, 0);
            record(keep === keep_req,
                   $sformatf("%s: keep = %b after the first cycle after reset", what, keep));
        end
    endtask

    // Random keep requests, while keep_chatter is set
    function automatic int keep_random_ns();
        int value;
        value = $random(keep_random_state);
        if (value < 0) value = -value;
        return 300 + value % 30000;
    endfunction

    always begin
        wait (keep_chatter === 1'b1);
        #(keep_random_ns());
        if (keep_chatter === 1'b1) keep_req = !keep_req;
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    task automatic report_result();
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("LED windows judged: %0d", windows_checked);
        $display("keep changes seen: %0d", keep_changes);
        $display("sequencer_test: %0d passed, %0d failed", passed, failed);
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
        logic  keep_before;

        $timeformat(-6, 3, " us", 0);

        // Reset at power-up
        // Unknown outputs are counted from 1 ps after the first assertion,
        // once the reset has reached the outputs in zero time.
        #10 rst_n = 1'b0;
        #0.001 reset_asserted = 1'b1;
        record((^{track, read, led_on}) !== 1'bx, "outputs known after the first reset assertion");
        #10 expect_outputs(3'b100, "reset asserted without a clock edge");
        record(clock_edges == 0, "reset test ran before the first clock edge");
        wait_ticks(3);
        rst_n = 1'b1;
        wait_ticks(40);
        expect_outputs(3'b100, "idle after reset");
        record(keep === 1'b1, "keep high after reset");

        // Normal tick table
        check_rise("normal pulse");
        wait_ticks(20);
        expect_outputs(3'b011, "normal pulse, LED on");
        check_fall(0, "normal pulse");
        wait_ticks(40);

        // Short LED-off times
        // The low of 1, 2 and 3 ticks is shorter than the synchroniser
        // delay, and the LED must stay dark after led_en returns.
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

        // Short low with the clock stopped
        // The synchroniser never sees this low, so only the arming path can
        // end READ once the clock runs again.
        check_rise("pulse before a low with the clock stopped");
        wait_ticks(10);
        #1 clock_running = 1'b0;
        edges_before = clock_edges;
        #2000 led_en = 1'b0;
        #10 expect_outputs(3'b010, "clock stopped, led_on with led_en");
        #1990 led_en = 1'b1;
        #10 expect_outputs(3'b010, "clock stopped, led_on after led_en returned");
        #2000 expect_outputs(3'b010, "clock stopped, led_on dark 2 us after led_en returned");
        record(clock_edges == edges_before, "clock stopped through the low, no clock edge");
        clock_running = 1'b1;
        check_track_returns(READ_DARK_TICKS_MAX + 2, "clock restarted after a short low");
        check_sample(TRACK_TICKS_MIN, "pulse after a low with the clock stopped");
        wait_ticks(10);

        // Lows shorter than a tick
        // The first lies inside an LED window, the next two in ticks 0 and 1
        // before the LED lights, and the last in track, where the following
        // pulse must light as usual.
        @(negedge clk) #100;
        check_fall(0, "300 ns low in the LED window", 300);
        check_sample(TRACK_TICKS_MIN, "pulse after a 300 ns low in the LED window");

        next_sample();
        #100 led_en = 1'b0;
        #300 led_en = 1'b1;
        check_track_returns(READ_DARK_TICKS_MAX + 2, "300 ns low in tick 0");
        check_sample(TRACK_TICKS_MIN, "pulse after a 300 ns low in tick 0");

        next_sample();
        wait_ticks(1);
        #100 led_en = 1'b0;
        #300 led_en = 1'b1;
        check_track_returns(READ_DARK_TICKS_MAX + 2, "300 ns low in tick 1");
        check_sample(TRACK_TICKS_MIN, "pulse after a 300 ns low in tick 1");

        wait_ticks(10);
        check_fall(1, "led_en low 1 tick before a 300 ns low in track");
        wait_ticks(10);
        #100 led_en = 1'b0;
        #300 led_en = 1'b1;
        check_sample(TRACK_TICKS_MIN, "pulse after a 300 ns low in track");
        wait_ticks(10);
        expect_outputs(3'b011, "pulse after a 300 ns low in track, LED on");
        check_fall(0, "pulse after a 300 ns low in track");
        wait_ticks(40);

        // Reset with the LED on
        check_rise("pulse before reset");
        wait_ticks(5);
        check_reset("reset with the LED on");
        check_sample(0, "first pulse after reset");
        wait_ticks(5);
        check_fall(0, "first pulse after reset");
        wait_ticks(10);

        // Reset in track
        led_en = 1'b1;
        wait_ticks(10);
        check_reset("reset in track");
        check_sample(0, "first pulse after a reset in track");
        wait_ticks(5);
        check_fall(0, "first pulse after a reset in track");
        wait_ticks(40);

        // Keep requests before led_en rises
        // With the LED off for 2 and 4 ticks the requests fall in the window
        // before, and with 24 and 40 ticks mostly in track.
        wait_ticks(IDLE_TICKS);
        foreach (keep_low_cases[i])
            foreach (keep_lead_cases[j])
                check_keep_cycles(2, 40, keep_low_cases[i], 40 + keep_low_cases[i] - keep_lead_cases[j], 0,
                                  $sformatf("keep_req changed %0d ticks before led_en rises, LED off %0d ticks",
                                            keep_lead_cases[j], keep_low_cases[i]));

        // A keep request at every tick of two LED cycles
        for (int k = 1; k <= 2 * 16 + 30; k++)
            check_keep_cycles(2, 16, 30, k, 0,
                              $sformatf("keep_req changed at tick %0d of two LED cycles", k));
        foreach (requests_in_state[i])
            record(requests_in_state[i] > 0,
                   $sformatf("no keep request in %s", state_name(i)));

        // Chattering keep requests
        check_keep_cycles(4, 16, 40, 1, 10, "keep_req toggled every 10 ticks");
        check_keep_cycles(4, 16, 40, 1, 1, "keep_req toggled every tick");
        check_keep_cycles(3, 40, 4, 1, 10, "keep_req toggled every 10 ticks, LED off 4 ticks");

        // Keep across reset
        check_keep_reset(1'b0, 1'b0, 0, "reset with keep low, keep_req low");
        check_keep_reset(1'b0, 1'b1, 0, "reset with keep low, keep_req raised in reset");
        check_keep_reset(1'b1, 1'b0, 0, "reset with keep high, keep_req dropped in reset");
        check_keep_reset(1'b0, 1'b0, 1, "reset with keep_req raised after the release");
        check_keep_reset(1'b0, 1'b1, 1, "reset with keep_req dropped after the release");

        // Keep request pending at a reset with the LED on
        keep_req = 1'b1;
        check_rise("pulse with a keep request before reset");
        wait_ticks(5);
        keep_req = 1'b0;
        wait_ticks(5);
        check_reset("reset with the LED on and a keep request");
        record(keep === 1'b0, "keep request taken at the release of reset with the LED on");
        check_sample(0, "first pulse after a reset with a keep request");
        wait_ticks(5);
        check_fall(0, "first pulse after a reset with a keep request");
        wait_ticks(IDLE_TICKS);

        // Keep requests with the clock stopped
        // A request in READ is taken at the next rise of track, and one in
        // track waits for the cycle after, without moving its sample.
        check_rise("pulse with a keep request and the clock stopped");
        wait_ticks(5);
        #1 clock_running = 1'b0;
        edges_before = clock_edges;
        keep_before  = keep;
        #1000 keep_req = !keep_req;
        #2000 led_en = 1'b0;
        #2000 record(keep === keep_before && clock_edges == edges_before,
                     "clock stopped in READ, keep steady after a keep request");
        clock_running = 1'b1;
        check_track_returns(READ_DARK_TICKS_MAX + 2, "clock restarted after a keep request in READ");
        #1 record(keep === keep_req, "keep request in READ with the clock stopped, taken as track rose");
        wait_ticks(IDLE_TICKS);

        #1 clock_running = 1'b0;
        keep_before = keep;
        #1000 keep_req = !keep_req;
        #2000 clock_running = 1'b1;
        wait_ticks(IDLE_TICKS);
        record(keep === keep_before, "keep request in track with the clock stopped, not taken in track");
        check_rise("pulse after a keep request in track with the clock stopped");
        wait_ticks(16);
        check_fall(0, "pulse after a keep request in track with the clock stopped");
        record(keep === keep_req, "keep request in track with the clock stopped, taken in the next cycle");
        wait_ticks(IDLE_TICKS);

        // Random led_en timing and keep requests
        keep_chatter = 1'b1;
        random_cycles(RANDOM_CYCLES);
        keep_chatter = 1'b0;
        led_en = 1'b0;
        wait_ticks(40);
        expect_outputs(3'b100, "random led_en timing, back to track");

        // LED windows judged
        record(windows_checked >= FULL_WINDOWS_MIN,
               $sformatf("%0d full LED windows judged, expected at least %0d",
                         windows_checked, FULL_WINDOWS_MIN));
        foreach (windows_at_level[i])
            record(windows_at_level[i] > 0,
                   $sformatf("no full LED window over %0.2f uA of ambient",
                             ambient_levels_a[i] * 1.0e6));

        // Result
        report_result();

        // $finish_and_return is an Icarus task, used so that vvp exits with
        // status 1 after the closing line.
        if (failed != 0) $finish_and_return(1);
        $finish;
    end

    // Watchdog
    initial begin
        #100ms;
        record(1'b0, "watchdog expired");
        report_result();
        $finish_and_return(1);
    end

endmodule
