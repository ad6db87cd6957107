// SAR control testbench

`timescale 1ps / 1fs

module sar_ctrl_tb;

    localparam real    HALF_PERIOD = 1.0e6 / 240.0;
    localparam integer RAMP_STEPS_PER_CODE = 4;
    localparam integer RANDOM_INPUTS = 2500;
    localparam integer RESET_EVERY = 500;
    localparam integer STALL_CLOCKS = 100;
    localparam integer SEED = 1931;
    localparam integer SHOWN = 5;

    logic       clk;
    logic       rst_n;
    real        vin;
    logic [9:0] data;
    logic       valid;

    sar_adc_model converter (
        .clk   (clk),
        .rst_n (rst_n),
        .vin   (vin),
        .vin_slope (0.0),
        .data  (data),
        .valid (valid)
    );

    wire       ph1     = converter.ph1;
    wire       ph1e    = converter.ph1e;
    wire       ph2     = converter.ph2;
    wire       rst     = converter.rst;
    wire       cmp_en  = converter.cmp_en;
    wire       clk_cmp = converter.clk_cmp;
    wire [8:0] up      = converter.up;
    wire [8:0] dn      = converter.dn;

    // Failures by rule
    integer ramp_codes, random_codes, ramp_coverage;
    integer sample_order, reset_order, both_sides;
    integer valid_pulses, track_state, frame_timing, dac_bits, stalls;
    integer enable_edges, clock_high;

    integer seed;
    string  section;
    integer frames, ramp_frames, random_frames, resets;
    logic   seen [0:1023];

    initial begin
        ramp_codes = 0; random_codes = 0; ramp_coverage = 0;
        sample_order = 0; reset_order = 0; both_sides = 0;
        valid_pulses = 0; track_state = 0; frame_timing = 0; dac_bits = 0; stalls = 0;
        enable_edges = 0; clock_high = 0;
        frames = 0; ramp_frames = 0; random_frames = 0; resets = 0;
        section = "start";
        for (int code = 0; code < 1024; code++) seen[code] = 1'b0;
    end

    // Clock at 120 MHz
    initial clk = 1'b0;
    always #(HALF_PERIOD) clk = ~clk;

    // Print the first few failures of a rule
    task automatic fail(inout integer count, input string rule, input string what);
        count++;
        if (count <= SHOWN) $display("fail %0s at %0t ps: %0s", rule, $time, what);
    endtask

    // Codes

    // Compare each code with the untimed search on the held level
    always @(negedge clk) begin
        if (valid === 1'b1) begin
            logic [9:0] expected;
            expected = converter.analog.search_code(converter.analog.held);
            frames++;
            if (section == "ramp") begin
                ramp_frames++;
                if (!$isunknown(data)) seen[data] = 1'b1;
            end else begin
                random_frames++;
            end
            if (data !== expected) begin
                if (section == "ramp")
                    fail(ramp_codes, "ramp_codes",
                         $sformatf("held %.6f V code %0d expected %0d", converter.analog.held, data, expected));
                else
                    fail(random_codes, "random_codes",
                         $sformatf("held %.6f V code %0d expected %0d", converter.analog.held, data, expected));
            end
        end
    end

    // Sampling and reset order

    realtime ph1_rose, ph1e_fell, rst_rose, ph2_rose;
    initial begin
        ph1_rose = -1.0; ph1e_fell = -1.0; rst_rose = -1.0; ph2_rose = -1.0;
    end
    always @(posedge ph1)  ph1_rose  = $realtime;
    always @(negedge ph1e) ph1e_fell = $realtime;
    always @(posedge rst)  rst_rose  = $realtime;
    always @(posedge ph2)  ph2_rose  = $realtime;

    // Check ph1e fell before ph1 in the same track phase
    // Each check waits 1 ps, so an edge of the same time step is seen and counted as too late.
    always @(negedge ph1) begin
        realtime fell;
        fell = $realtime;
        #1;
        if (!(ph1e_fell > ph1_rose && ph1e_fell < fell) || ph1e !== 1'b0)
            fail(sample_order, "sample_order", "ph1 fell while ph1e had not");
    end

    // Check rst fell after ph2 rose in the same frame
    always @(negedge rst) begin
        realtime fell;
        fell = $realtime;
        #1;
        if (!(ph2_rose > rst_rose && ph2_rose < fell) || ph2 !== 1'b1)
            fail(reset_order, "reset_order", "rst fell before ph2 rose");
    end

    // Frame table

    // Expected {ph1, ph1e, ph2, rst, cmp_en, clk_cmp, valid} in half period p after edge p/2
    // cmp_en is high from the rising edge 4, 6, ... 22 to the next rising edge, and clk_cmp
    // from the falling edge after it to the next falling edge.
    function automatic logic [6:0] expected_phases(input integer p);
        return {p >= 47 || p <= 4,
                p >= 47 || p <= 3,
                p >= 6 && p <= 45,
                p >= 47 || p <= 6,
                p >= 8 && p <= 45 && (p % 4 == 0 || p % 4 == 1),
                p >= 9 && p <= 46 && (p % 4 == 1 || p % 4 == 2),
                p >= 46};
    endfunction

    logic       synced;
    integer     position;
    integer     edges_after_release;
    integer     pulses;
    logic       frame_open;
    logic       side;
    logic [8:0] last_trial;

    initial begin
        synced = 1'b0;
        position = 0;
        edges_after_release = 0;
        pulses = 0;
        frame_open = 1'b0;
    end

    always @(posedge valid) pulses++;

    // Note the first falling edge in reset
    // The flip-flop in sar_core has no reset, so clk_cmp may stay high until that edge.
    logic comparator_stopped;
    initial comparator_stopped = 1'b0;
    always @(negedge rst_n) comparator_stopped = 1'b0;
    always @(negedge clk) if (rst_n !== 1'b1) comparator_stopped = 1'b1;

    // Check the track state of reset and of the time before the first sample
    task automatic check_track_state(input string when);
        if ({ph1, ph1e, rst} !== 3'b111 || {ph2, cmp_en} !== 2'b00 || up !== '0 || dn !== '0
                || (comparator_stopped && clk_cmp !== 1'b0))
            fail(track_state, "track_state",
                 $sformatf("%0s: ph1 %b ph1e %b rst %b ph2 %b cmp_en %b clk_cmp %b up %b dn %b",
                           when, ph1, ph1e, rst, ph2, cmp_en, clk_cmp, up, dn));
    endtask

    // Comparator clock

    realtime clk_rose, clk_fell, clock_period, clk_cmp_rose;
    initial begin
        clk_rose = -1.0; clk_fell = -1.0; clock_period = -1.0; clk_cmp_rose = -1.0;
    end

    always @(posedge clk) begin
        if (clk_rose >= 0.0) clock_period = $realtime - clk_rose;
        clk_rose = $realtime;
    end
    always @(negedge clk) clk_fell = $realtime;

    // Check that cmp_en moves only on rising edges of clk
    // The comparator clock flip-flop samples it on the falling edge. Reset clears it at
    // once, which is left out.
    always @(cmp_en)
        if (rst_n === 1'b1 && !(clk === 1'b1 && $realtime == clk_rose))
            fail(enable_edges, "enable_edges", $sformatf("cmp_en went to %b away from a rising edge", cmp_en));

    // Check that clk_cmp stays high at least one clock period
    // The comparator decides and its output latch settles while clk_cmp is high.
    always @(posedge clk_cmp) clk_cmp_rose = $realtime;
    always @(negedge clk_cmp)
        if (clk_cmp_rose >= 0.0 && $realtime - clk_cmp_rose < clock_period - 1.0)
            fail(clock_high, "clock_high",
                 $sformatf("clk_cmp high %.3f ps, clock period %.3f ps", $realtime - clk_cmp_rose, clock_period));

    // Check the DAC bits of half period p
    // After capture edge c (5, 7, ... 21) one side holds the kept bits and trial bit 8 - (c - 5) / 2.
    task automatic check_dac_bits(input integer p);
        integer     n, capture, bit_index;
        logic [8:0] active, other;
        if ((up & dn) !== '0)
            fail(both_sides, "both_sides", $sformatf("up %b dn %b", up, dn));
        if (p < 10 || p >= 46) begin
            if (up !== '0 || dn !== '0)
                fail(dac_bits, "dac_bits", $sformatf("half period %0d: up %b dn %b, both must be low", p, up, dn));
            return;
        end
        n = p / 2;
        capture = (n % 2 == 1) ? n : n - 1;
        bit_index = 8 - (capture - 5) / 2;
        if (p == 10) side = (up !== '0);
        active = side ? up : dn;
        other  = side ? dn : up;
        if (other !== '0 || active[bit_index] !== 1'b1 || (active & ((9'd1 << bit_index) - 9'd1)) !== '0)
            fail(dac_bits, "dac_bits", $sformatf("half period %0d: up %b dn %b, trial bit %0d", p, up, dn, bit_index));
        if (p == 44) last_trial = active;
    endtask

    // Check the code against the last trial
    // The kept bits 8 to 1 of the last trial are the code's, and the side is the sign.
    task automatic check_code_bits();
        logic [8:0] magnitude;
        magnitude = data[9] ? data[8:0] : ~data[8:0];
        if (data[9] !== side || magnitude[8:1] !== last_trial[8:1])
            fail(dac_bits, "dac_bits", $sformatf("code %b after last trial %b on %0s", data, last_trial, side ? "up" : "dn"));
    endtask

    // Sample every half period, a quarter period after the edge
    always @(clk) begin
        logic rising;
        logic [6:0] expected, actual;
        rising = clk;
        #(HALF_PERIOD / 2);

        if (rst_n !== 1'b1) begin
            synced = 1'b0;
            edges_after_release = 0;
            check_track_state("reset");
        end else if (!synced) begin
            if (rising) edges_after_release++;
            if (ph1e === 1'b0) begin
                // Take the first sample as edge 2 of the frame table
                synced = 1'b1;
                position = 4;
                pulses = 0;
                frame_open = 1'b0;
                if (!rising)
                    fail(frame_timing, "frame_timing", "first sample on a falling edge");
                if (edges_after_release < 3 || edges_after_release > 27)
                    fail(track_state, "track_state",
                         $sformatf("first sample at rising edge %0d after release", edges_after_release));
            end else begin
                check_track_state("before the first sample");
            end
        end else begin
            position = (position + 1) % 48;
            if (rising != (position % 2 == 0))
                fail(frame_timing, "frame_timing", "frame position out of step with the clock");
        end

        if (rst_n === 1'b1 && synced) begin
            expected = expected_phases(position);
            actual = {ph1, ph1e, ph2, rst, cmp_en, clk_cmp, valid};
            if (actual !== expected)
                fail(frame_timing, "frame_timing",
                     $sformatf("half period %0d: ph1 ph1e ph2 rst cmp_en clk_cmp valid %b, expected %b",
                               position, actual, expected));
            check_dac_bits(position);
            if (position == 46 && valid === 1'b1) check_code_bits();

            // Count valid pulses once a whole frame has run
            if (position == 0) begin
                if (frame_open && pulses != 1)
                    fail(valid_pulses, "valid_pulses", $sformatf("%0d valid pulses in a frame", pulses));
                frame_open = 1'b1;
                pulses = 0;
            end
        end else if ((up & dn) !== '0) begin
            fail(both_sides, "both_sides", $sformatf("up %b dn %b", up, dn));
        end
    end

    // Stop a run that no longer converts
    integer idle;
    initial idle = 0;
    always @(posedge clk) begin
        idle = valid ? 0 : idle + 1;
        if (idle > STALL_CLOCKS) begin
            fail(stalls, "stalls", $sformatf("no valid for %0d clocks", idle));
            report();
        end
    end

    // Stimulus

    // Lowest input whose code reaches the given one
    function automatic real threshold_of(input logic [9:0] code);
        real low, high, middle;
        low = -4.0;
        high = 4.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (converter.analog.search_code(middle) >= code) high = middle;
            else low = middle;
        end
        return high;
    endfunction

    // Assert rst_n somewhere in the frame for a few clocks
    task automatic reset_mid_frame();
        integer clocks;
        clocks = $unsigned($random(seed)) % 24;
        repeat (clocks) @(posedge clk);
        #(($unsigned($random(seed)) % 1000 + 0.5) * HALF_PERIOD * 2.0 / 1000.0);
        rst_n = 1'b0;
        resets++;
        repeat (1 + $unsigned($random(seed)) % 4) @(posedge clk);
        #(0.3 * HALF_PERIOD);
        rst_n = 1'b1;
    endtask

    real low_edge, high_edge, lsb, ramp_start, ramp_step, span_low, span_high;
    integer ramp_steps;

    initial begin
        seed = SEED;
        rst_n = 1'b0;
        vin = 0.0;

        // Find the ends of the code range once the model has its parameters
        #1;
        if (converter.analog.noise_on !== 1'b0)
            $fatal(1, "sar_ctrl_tb: run with +model_noise=0, the codes are compared with the noiseless search");
        low_edge = threshold_of(10'd1);
        high_edge = threshold_of(10'd1023);
        lsb = (high_edge - low_edge) / 1022.0;
        // Step between thresholds, because an input exactly on one has no overdrive and its
        // decision is still open at the capture edge
        ramp_step = lsb / RAMP_STEPS_PER_CODE;
        ramp_start = low_edge - 2.0 * lsb + 0.5 * ramp_step;
        ramp_steps = (1026 + 2) * RAMP_STEPS_PER_CODE;
        $display("code 1 from %.6f V, code 1023 from %.6f V, ramp of %0d frames", low_edge, high_edge, ramp_steps);

        // Release reset into the ramp
        vin = ramp_start;
        section = "ramp";
        #(11.3 * HALF_PERIOD);
        rst_n = 1'b1;
        for (int i = 1; i < ramp_steps; i++) begin
            @(posedge valid);
            #1;
            vin = ramp_start + i * ramp_step;
        end
        @(posedge valid);
        @(negedge clk);
        #1;

        // Convert random inputs, with a reset every few hundred frames
        section = "random";
        $display("converting %0d random inputs", RANDOM_INPUTS);
        span_low = low_edge - 4.0 * lsb;
        span_high = high_edge + 4.0 * lsb;
        for (int i = 0; i < RANDOM_INPUTS; i++) begin
            vin = span_low + (span_high - span_low) * ($unsigned($random(seed)) / 4294967296.0);
            if (i % RESET_EVERY == RESET_EVERY / 2) reset_mid_frame();
            @(posedge valid);
            #1;
        end

        repeat (30) @(posedge clk);
        report();
    end

    // Summary
    task automatic report();
        integer total;
        for (int code = 0; code < 1024; code++)
            if (!seen[code]) ramp_coverage++;
        total = ramp_codes + random_codes + ramp_coverage + sample_order + reset_order + both_sides
              + valid_pulses + track_state + frame_timing + enable_edges + clock_high + dac_bits + stalls;
        $display("frames %0d (ramp %0d, random %0d), resets %0d", frames, ramp_frames, random_frames, resets);
        $display("check ramp_codes %0d", ramp_codes);
        $display("check random_codes %0d", random_codes);
        $display("check ramp_coverage %0d", ramp_coverage);
        $display("check sample_order %0d", sample_order);
        $display("check reset_order %0d", reset_order);
        $display("check both_sides %0d", both_sides);
        $display("check valid_pulses %0d", valid_pulses);
        $display("check track_state %0d", track_state);
        $display("check frame_timing %0d", frame_timing);
        $display("check enable_edges %0d", enable_edges);
        $display("check clock_high %0d", clock_high);
        $display("check dac_bits %0d", dac_bits);
        $display("check stalls %0d", stalls);
        $display("failures = %0d", total);
        $finish;
    endtask

endmodule
