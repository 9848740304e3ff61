// ---------------------------------------------------------------------------
// havel_capture_tb.sv  Self-checking testbench of havel_capture
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module havel_capture_tb;

    localparam int PERIOD_PS     = 20_000;
    localparam int FIRST_EDGE_PS = 10_000;
    localparam int MAX_MESSAGES  = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       flag  = 1'b0;
    logic       clear = 1'b0;
    logic       sticky;
    logic [7:0] count;

    havel_capture dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .flag   (flag),
        .clear  (clear),
        .sticky (sticky),
        .count  (count)
    );

    always #10 clk = ~clk;

    int seed     = 17;
    int failures = 0;
    int messages = 0;
    bit checking = 1'b0;

    // Pulses that the flag has carried past a sampling edge since the
    // last clear or reset, kept apart from the cycle model below
    int expected_rises = 0;

    function automatic void fail(string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, text);
        messages++;
    endfunction

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    logic       model_sticky;
    logic [7:0] model_count;
    logic [1:0] model_release;
    logic [2:0] model_history;
    logic       model_rise;

    int clears_with_rise    = 0;
    int clears_without_rise = 0;
    int saturated_rises     = 0;
    int resets_with_count   = 0;

    // The model samples flag, clear and rst_n at the rising edge, where the
    // bench never changes them, so it shares no race with the design.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (checking && model_count != 0)
                resets_with_count++;
            model_release = 2'b00;
            model_history = 3'b000;
            model_sticky  = 1'b0;
            model_count   = 8'd0;
        end else begin
            if (model_release[1]) begin
                model_rise = model_history[1] && !model_history[2];
                if (clear) begin
                    if (model_rise)
                        clears_with_rise++;
                    else
                        clears_without_rise++;
                    model_sticky = model_rise;
                    model_count  = {7'd0, model_rise};
                end else if (model_rise) begin
                    model_sticky = 1'b1;
                    if (model_count == 8'd255)
                        saturated_rises++;
                    else
                        model_count = model_count + 8'd1;
                end
                model_history = {model_history[1:0], flag};
            end
            model_release = {model_release[0], 1'b1};
        end
    end

    // every cycle, between rising edges
    always @(negedge clk) begin
        if (checking && (sticky !== model_sticky || count !== model_count))
            fail($sformatf("sticky %b count %0d, model %b %0d",
                           sticky, count, model_sticky, model_count));
    end

    // reset is asserted without waiting for the clock
    always @(negedge rst_n) begin
        #0.001;
        if (checking && (sticky !== 1'b0 || count !== 8'd0))
            fail($sformatf("sticky %b count %0d 1 ps into reset", sticky, count));
    end

    // -----------------------------------------------------------------------
    // Stimulus tasks
    // -----------------------------------------------------------------------

    function automatic int random_range(int low, int high);
        int unsigned draw;
        draw = $random(seed);
        return low + int'(draw % (high - low + 1));
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic int clock_phase(longint time_ps);
        return int'((time_ps - FIRST_EDGE_PS) % PERIOD_PS);
    endfunction

    task automatic wait_ps(longint delay);
        #(delay / 1000.0);
    endtask

    // A flag or reset edge that falls exactly on a rising clock edge is
    // moved 1 ps later, so that design and model see the same sample.
    task automatic leave_edge();
        if (clock_phase(now_ps()) == 0)
            #0.001;
    endtask

    task automatic set_flag(logic value);
        leave_edge();
        flag = value;
    endtask

    task automatic set_reset(logic value);
        leave_edge();
        rst_n = value;
    endtask

    task automatic at_phase(int phase_ps);
        @(posedge clk);
        wait_ps(phase_ps);
    endtask

    // One flag pulse and its low time. Each pulse that a rising edge samples
    // high is a rise, since every low time holds a sampling edge too.
    task automatic flag_pulse(int high_ps, int low_ps);
        longint rise_ps;
        longint fall_ps;

        set_flag(1'b1);
        rise_ps = now_ps();
        wait_ps(high_ps);
        set_flag(1'b0);
        fall_ps = now_ps();
        if (rise_ps + PERIOD_PS - clock_phase(rise_ps) < fall_ps)
            expected_rises++;
        wait_ps(low_ps);
    endtask

    task automatic check_count(string label);
        int expected;

        expected = expected_rises > 255 ? 255 : expected_rises;
        repeat (4) @(posedge clk);
        @(negedge clk);
        if (count !== expected[7:0] || sticky !== (expected != 0))
            fail($sformatf("%s: sticky %b count %0d, expected %0d pulses",
                           label, sticky, count, expected));
    endtask

    task automatic firmware_clear();
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        expected_rises = 0;
    endtask

    // Flag rises 5 ns after an edge. Its rise reaches the counter at the
    // third edge after that, and clear is held across edge 3 + offset.
    task automatic clear_against_rise(int offset, int expected);
        at_phase(5_000);
        set_flag(1'b1);
        repeat (2 + offset) @(posedge clk);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        repeat (5) @(posedge clk);
        wait_ps(7_000);
        set_flag(1'b0);
        wait_ps(100_000);
        expected_rises = expected;
        check_count($sformatf("clear at rise offset %0d", offset));
    endtask

    // -----------------------------------------------------------------------
    // Test sequence
    // -----------------------------------------------------------------------

    int phases[3]  = '{1, 10_000, PERIOD_PS - 1};
    int lengths[5] = '{40_000, 40_001, 60_000, 1_000_000, 9_000_000};

    initial begin
        // power-up reset
        repeat (3) @(posedge clk);
        wait_ps(4_321);
        set_reset(1'b1);
        @(negedge clk);
        checking = 1'b1;
        repeat (4) @(posedge clk);
        check_count("after reset");

        // detector pulses, 40 ns to 9 us, at random phases
        for (int batch = 0; batch < 4; batch++) begin
            for (int i = 0; i < 50; i++) begin
                if (i % 2 == 0)
                    flag_pulse(random_range(40_000, 200_000), random_range(40_000, 3_000_000));
                else
                    flag_pulse(random_range(40_000, 9_000_000), random_range(40_000, 3_000_000));
            end
            check_count($sformatf("random batch %0d", batch));
            firmware_clear();
            check_count("clear after batch");
        end

        // shortest and longest pulses at the edge phases
        foreach (phases[p])
            foreach (lengths[l]) begin
                at_phase(phases[p]);
                flag_pulse(lengths[l], 40_000);
            end
        check_count("edge phases");
        firmware_clear();

        // 100 kHz bursts of 75 flags, latch times 40 ns, 2.2 us and 9 us
        burst(40_000);
        burst(2_200_000);
        burst(9_000_000);

        // pulses shorter than a clock period
        for (int i = 0; i < 200; i++)
            flag_pulse(random_range(1, PERIOD_PS - 1), random_range(60_000, 200_000));
        foreach (phases[p]) begin
            at_phase(phases[p]);
            flag_pulse(PERIOD_PS, 60_000);
            at_phase(phases[p]);
            flag_pulse(1, 60_000);
        end
        check_count("short pulses");
        firmware_clear();

        // saturation at 255 with 300 pulses
        for (int i = 0; i < 300; i++)
            flag_pulse(random_range(40_000, 200_000), random_range(40_000, 200_000));
        check_count("300 pulses");
        firmware_clear();
        check_count("clear after saturation");

        // clear with and without a rise in its cycle
        for (int offset = -1; offset <= 1; offset++) begin
            repeat (3)
                flag_pulse(random_range(40_000, 200_000), random_range(40_000, 200_000));
            check_count("before clear");
            clear_against_rise(offset, offset <= 0 ? 1 : 0);
        end
        at_phase(3_000);
        set_flag(1'b1);
        repeat (6) @(posedge clk);
        firmware_clear();
        expected_rises = 0;
        check_count("clear with the flag held high");
        set_flag(1'b0);
        wait_ps(100_000);
        firmware_clear();
        check_count("clear with no flag");

        // reset in the middle of a count, at random phases
        for (int i = 0; i < 20; i++) begin
            repeat (random_range(1, 30))
                flag_pulse(random_range(40_000, 500_000), random_range(40_000, 500_000));
            wait_ps(random_range(0, 60_000));
            set_reset(1'b0);
            repeat (random_range(1, 4)) @(posedge clk);
            wait_ps(random_range(1, PERIOD_PS - 1));
            set_reset(1'b1);
            expected_rises = 0;
            check_count("after reset");
        end

        // reset across a flag pulse: a flag still high at release is a rise
        flag_pulse(random_range(40_000, 200_000), 100_000);
        at_phase(2_000);
        set_flag(1'b1);
        wait_ps(30_000);
        set_reset(1'b0);
        repeat (3) @(posedge clk);
        wait_ps(9_000);
        set_reset(1'b1);
        repeat (6) @(posedge clk);
        set_flag(1'b0);
        wait_ps(100_000);
        expected_rises = 1;
        check_count("flag high across reset");

        // cases the model must have seen
        if (clears_with_rise == 0)
            fail("no clear met a rise");
        if (clears_without_rise == 0)
            fail("no clear without a rise");
        if (saturated_rises == 0)
            fail("no rise at a count of 255");
        if (resets_with_count == 0)
            fail("no reset with a count held");

        $display("clears with a rise %0d, without %0d, rises at 255 %0d, resets mid-count %0d",
                 clears_with_rise, clears_without_rise, saturated_rises, resets_with_count);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic burst(int high_ps);
        at_phase(random_range(1, PERIOD_PS - 1));
        repeat (75)
            flag_pulse(high_ps, 10_000_000 - high_ps);
        check_count($sformatf("burst of %0d ns flags", high_ps / 1000));
        firmware_clear();
    endtask

endmodule
