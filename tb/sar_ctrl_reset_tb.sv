// SAR control reset test

`timescale 1ps / 1fs

module sar_ctrl_reset_tb;

    localparam real    HALF_PERIOD = 1.0e6 / 240.0;
    localparam integer RESETS = 120;
    localparam integer SEED = 7411;

    logic       clk;
    logic       clock_on;
    logic       rst_n;
    logic       cmp;
    logic       comparator_live;
    logic       ph1, ph1e, ph2, rst, cmp_en, clk_cmp;
    logic [8:0] up, dn;
    logic [9:0] data;
    logic       valid;

    integer seed;
    integer asserted_unknowns;
    integer held_unknowns;
    integer released_unknowns;
    integer checks;
    integer unknown_before;

    sar_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .ph1     (ph1),
        .ph1e    (ph1e),
        .ph2     (ph2),
        .rst     (rst),
        .cmp_en  (cmp_en),
        .up      (up),
        .dn      (dn),
        .data    (data),
        .valid   (valid)
    );

    // Run the clock while enabled
    initial clk = 1'b0;
    always begin
        #(HALF_PERIOD);
        if (clock_on) clk = ~clk;
    end

    // Clock the comparator as the flip-flop in sar_core does, on the falling edge
    always @(negedge clk) clk_cmp <= cmp_en;

    // Answer each comparator clock with a random decision
    always @(posedge clk_cmp) begin
        #(0.4 * HALF_PERIOD);
        if (comparator_live) cmp = $random(seed);
    end

    // Leave cmp unknown until the comparator fires again
    task automatic unknown_comparator();
        comparator_live = 1'b0;
        cmp = 1'bx;
    endtask

    // Count the outputs that are X or Z
    function automatic integer unknown_outputs();
        integer count;
        count = 0;
        if ($isunknown(ph1))     count++;
        if ($isunknown(ph1e))    count++;
        if ($isunknown(ph2))     count++;
        if ($isunknown(rst))     count++;
        if ($isunknown(cmp_en))  count++;
        if ($isunknown(up))      count++;
        if ($isunknown(dn))      count++;
        if ($isunknown(data))    count++;
        if ($isunknown(valid))   count++;
        return count;
    endfunction

    // Add the unknown outputs to a count, printing the first case
    task automatic check(inout integer total, input string when);
        integer count;
        count = unknown_outputs();
        checks++;
        if (count > 0) begin
            total += count;
            if (total == count) $display("unknown: %0d outputs %0s at %0t ps: ph1 %b ph1e %b ph2 %b rst %b cmp_en %b up %b dn %b data %b valid %b",
                     count, when, $time, ph1, ph1e, ph2, rst, cmp_en, up, dn, data, valid);
        end
    endtask

    // Hold reset for some half periods, checking each one
    task automatic hold_reset(input integer half_periods);
        #(0.1 * HALF_PERIOD);
        check(asserted_unknowns, "just after rst_n fell");
        repeat (half_periods) begin
            #(HALF_PERIOD);
            check(held_unknowns, "while rst_n was low");
        end
    endtask

    // Release reset and check every half period of two frames
    task automatic release_and_run();
        rst_n = 1'b1;
        comparator_live = 1'b1;
        repeat (96) begin
            #(HALF_PERIOD);
            check(released_unknowns, "after rst_n rose");
        end
    endtask

    initial begin
        seed = SEED;
        asserted_unknowns = 0;
        held_unknowns = 0;
        released_unknowns = 0;
        checks = 0;
        unknown_before = 0;
        unknown_comparator();

        // Assert reset at power-up with the clock stopped
        $display("reset at power-up, clock stopped");
        clock_on = 1'b0;
        rst_n = 1'bx;
        #(3.3 * HALF_PERIOD);
        rst_n = 1'b0;
        hold_reset(4);
        clock_on = 1'b1;
        hold_reset(6);
        release_and_run();

        // Reset from every point of the frame
        // The wait steps by 1.25 half periods, so the assertion lands on rising edges, falling
        // edges and both clock levels in turn, at every frame position.
        $display("%0d resets across the frame", RESETS);
        for (int i = 0; i < RESETS; i++) begin
            #((2 + i) * 1.25 * HALF_PERIOD);
            if (i % 3 == 0) begin
                unknown_comparator();
                #(3 * HALF_PERIOD);
            end
            unknown_before += unknown_outputs();
            rst_n = 1'b0;
            if (i % 4 == 1) unknown_comparator();
            hold_reset(1 + i % 5);
            if (i % 2 == 0) #(0.5 * HALF_PERIOD);
            release_and_run();
        end

        // Assert reset again with the clock stopped mid-frame
        $display("reset mid-frame, clock stopped");
        #(11 * HALF_PERIOD);
        clock_on = 1'b0;
        unknown_comparator();
        #(3 * HALF_PERIOD);
        rst_n = 1'b0;
        hold_reset(4);
        clock_on = 1'b1;
        release_and_run();

        $display("reset checks %0d", checks);
        $display("outputs unknown just before reset %0d, not counted", unknown_before);
        $display("unknown asserted %0d", asserted_unknowns);
        $display("unknown held %0d", held_unknowns);
        $display("unknown released %0d", released_unknowns);
        $display("reset_unknowns = %0d", asserted_unknowns + held_unknowns + released_unknowns);
        $finish;
    end

endmodule
