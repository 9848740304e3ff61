// ---------------------------------------------------------------------------
// havel_capture_tb.sv  Self-checking testbench of havel_capture
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module havel_capture_tb;

    localparam int PERIOD_PS     = 20_000;
    localparam int FIRST_EDGE_PS = 10_000;
    localparam int MAX_MESSAGES  = 20;
    localparam int MERGE_CYCLES  = 3;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       flag  = 1'b0;
    logic       clear = 1'b0;
    logic [5:0] code  = '0;
    logic       sticky;
    logic [7:0] count;
    logic [2:0] level_up;
    logic [2:0] level_dn;

    havel_capture dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .flag     (flag),
        .clear    (clear),
        .up       (code[2:0]),
        .dn       (code[5:3]),
        .sticky   (sticky),
        .count    (count),
        .level_up (level_up),
        .level_dn (level_dn)
    );

    always #10 clk = ~clk;

    int seed     = 17;
    int failures = 0;
    int messages = 0;
    bit checking = 1'b0;

    // Events that the stimulus has carried past a sampling edge since the
    // last clear or reset, and code bits that have, kept apart from the
    // cycle model below
    int         expected_events = 0;
    logic [5:0] expected_level  = '0;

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
    logic [5:0] model_level;
    logic [2:0] model_code_history [6];
    logic [5:0] model_code_rise;
    logic [5:0] model_code_rise_last;
    int         model_cycles;
    logic [6:0] model_rises;
    logic [6:0] model_window_rises;
    int         model_window_age;
    logic       model_event;

    int clears_with_rise    = 0;
    int clears_without_rise = 0;
    int saturated_rises     = 0;
    int resets_with_count   = 0;

    int merged_rises           = 0;
    int last_window_merges     = 0;
    int rises_after_window     = 0;
    int repeats_in_window      = 0;
    int code_events            = 0;
    int flag_code_events       = 0;
    int clears_before_merge    = 0;
    int clears_with_merge      = 0;
    logic model_clear_in_event = 1'b0;

    int         clears_with_code_rise     = 0;
    int         clears_with_code_high     = 0;
    int         clears_between_code_rises = 0;
    int         joint_code_rises          = 0;
    int         split_code_rises          = 0;
    int         release_code_rises        = 0;
    logic [5:0] levels_seen               = '0;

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
            model_level   = '0;
            model_cycles  = 0;
            model_code_rise_last = '0;
            model_window_rises   = '0;
            model_window_age     = MERGE_CYCLES + 2;
            model_clear_in_event = 1'b0;
            foreach (model_code_history[b])
                model_code_history[b] = 3'b000;
        end else begin
            if (model_release[1]) begin
                model_rise = model_history[1] && !model_history[2];
                foreach (model_code_history[b])
                    model_code_rise[b] = model_code_history[b][1] && !model_code_history[b][2];
                model_merge();

                if (clear) begin
                    if (model_event)
                        clears_with_rise++;
                    else
                        clears_without_rise++;
                    model_sticky = model_event;
                    model_count  = {7'd0, model_event};
                end else if (model_event) begin
                    model_sticky = 1'b1;
                    if (model_count == 8'd255)
                        saturated_rises++;
                    else
                        model_count = model_count + 8'd1;
                end
                model_history = {model_history[1:0], flag};

                code_coverage();
                if (clear)
                    model_level = model_code_rise;
                else
                    model_level = model_level | model_code_rise;
                foreach (model_code_history[b])
                    model_code_history[b] = {model_code_history[b][1:0], code[b]};
                model_code_rise_last = model_code_rise;
                model_cycles++;
            end
            model_release = {model_release[0], 1'b1};
        end
    end

    // Event merge
    // Rises up to MERGE_CYCLES cycles after an event join it, unless their
    // input has already risen since the event. The window's age saturates
    // one past its end, so that a rise just after the window is seen.
    function automatic void model_merge();
        model_rises = {model_code_rise, model_rise};
        model_event = 1'b0;
        if (model_rises != 0) begin
            if (model_window_age > MERGE_CYCLES) begin
                model_event = 1'b1;
                if (model_window_age == MERGE_CYCLES + 1)
                    rises_after_window++;
            end else if ((model_rises & model_window_rises) != 0) begin
                model_event = 1'b1;
                repeats_in_window++;
            end else begin
                merged_rises++;
                if (model_window_age == MERGE_CYCLES)
                    last_window_merges++;
                if (clear)
                    clears_with_merge++;
                if (model_clear_in_event)
                    clears_before_merge++;
            end
        end

        if (model_event) begin
            window_coverage();
            model_window_rises   = model_rises;
            model_window_age     = 1;
            model_clear_in_event = clear;
        end else begin
            model_window_rises |= model_rises;
            if (model_window_age == MERGE_CYCLES)
                window_coverage();
            if (model_window_age <= MERGE_CYCLES + 1)
                model_window_age++;
        end
    endfunction

    // what the window that ends here held
    function automatic void window_coverage();
        if (model_window_age > MERGE_CYCLES)
            return;
        if (model_window_rises[0] && model_window_rises[6:1] != 0)
            flag_code_events++;
        if (!model_window_rises[0] && model_window_rises[6:1] != 0)
            code_events++;
    endfunction

    // Code coverage
    // Bits 1, 2, 4 and 5 are each paired with the bit below them.
    function automatic void code_coverage();
        levels_seen |= model_code_rise;
        if (model_cycles == 2 && model_code_rise != 0)
            release_code_rises++;
        if (clear && model_code_rise != 0)
            clears_with_code_rise++;
        foreach (model_code_history[b])
            if (clear && model_code_history[b][1] && model_code_history[b][2])
                clears_with_code_high++;
        for (int b = 1; b < 6; b++)
            if (b != 3 && model_code_rise[b]) begin
                if (model_code_rise[b - 1])
                    joint_code_rises++;
                if (model_code_rise_last[b - 1]) begin
                    split_code_rises++;
                    if (clear)
                        clears_between_code_rises++;
                end
            end
    endfunction

    // every cycle, between rising edges
    always @(negedge clk) begin
        if (checking && (sticky !== model_sticky || count !== model_count))
            fail($sformatf("sticky %b count %0d, model %b %0d",
                           sticky, count, model_sticky, model_count));
        if (checking && {level_dn, level_up} !== model_level)
            fail($sformatf("level_dn %b level_up %b, model %b %b",
                           level_dn, level_up, model_level[5:3], model_level[2:0]));
    end

    // reset is asserted without waiting for the clock
    always @(negedge rst_n) begin
        #0.001;
        if (checking && (sticky !== 1'b0 || count !== 8'd0))
            fail($sformatf("sticky %b count %0d 1 ps into reset", sticky, count));
        if (checking && (level_up !== 3'b000 || level_dn !== 3'b000))
            fail($sformatf("level_dn %b level_up %b 1 ps into reset", level_dn, level_up));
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

    task automatic set_code(int index, logic value);
        leave_edge();
        code[index] = value;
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
            expected_events++;
        wait_ps(low_ps);
    endtask

    // One pulse on a code bit after a delay, with no low time after it. A
    // pulse on its own is an event, one inside a disturbance is not.
    task automatic code_pulse(int index, int delay_ps, int high_ps, bit alone = 1'b1);
        longint rise_ps;
        longint fall_ps;

        if (high_ps == 0)
            return;
        wait_ps(delay_ps);
        set_code(index, 1'b1);
        rise_ps = now_ps();
        wait_ps(high_ps);
        set_code(index, 1'b0);
        fall_ps = now_ps();
        if (rise_ps + PERIOD_PS - clock_phase(rise_ps) < fall_ps) begin
            expected_level[index] = 1'b1;
            if (alone)
                expected_events++;
        end
    endtask

    task automatic check_count(string label);
        int expected;

        expected = expected_events > 255 ? 255 : expected_events;
        repeat (4) @(posedge clk);
        @(negedge clk);
        if (count !== expected[7:0] || sticky !== (expected != 0))
            fail($sformatf("%s: sticky %b count %0d, expected %0d pulses",
                           label, sticky, count, expected));
        if ({level_dn, level_up} !== expected_level)
            fail($sformatf("%s: level_dn %b level_up %b, expected %b %b",
                           label, level_dn, level_up, expected_level[5:3], expected_level[2:0]));
    endtask

    task automatic firmware_clear();
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        expected_events = 0;
        expected_level = '0;
    endtask

    function automatic logic [2:0] thermometer(int level);
        return 3'b111 >> (3 - level);
    endfunction

    // One disturbance: the flag and a thermometer code in each direction.
    // Each code rises bit by bit, lowest first, over spread_ps, and each bit
    // and the flag last their own time. Low time follows the last fall.
    task automatic disturbance(int up_level, int dn_level, int spread_ps, int low_ps);
        int delays[6];
        int lengths[6];
        int flag_ps;
        int level;
        int position;

        foreach (delays[b]) begin
            level      = b < 3 ? up_level : dn_level;
            position   = b % 3;
            delays[b]  = position == 0         ? 0
                       : position == level - 1 ? spread_ps
                       :                         random_range(0, spread_ps);
            lengths[b] = position < level ? pulse_length() : 0;
        end
        flag_ps = pulse_length();

        fork
            flag_pulse(flag_ps, 0);
            code_pulse(0, delays[0], lengths[0], 1'b0);
            code_pulse(1, delays[1], lengths[1], 1'b0);
            code_pulse(2, delays[2], lengths[2], 1'b0);
            code_pulse(3, delays[3], lengths[3], 1'b0);
            code_pulse(4, delays[4], lengths[4], 1'b0);
            code_pulse(5, delays[5], lengths[5], 1'b0);
        join
        wait_ps(low_ps);
    endtask

    // latch times of 0.3 to 3 us, with pulses down to 40 ns and up to 5 us
    function automatic int pulse_length();
        case (random_range(0, 3))
            0:       return random_range(40_000, 300_000);
            1, 2:    return random_range(300_000, 3_000_000);
            default: return random_range(3_000_000, 5_000_000);
        endcase
    endfunction

    // Code bit rises 5 ns after an edge. Its rise reaches the level register
    // at the third edge after that, and clear is held across edge 3 + offset.
    task automatic clear_against_code_rise(int index, int offset, logic expected);
        at_phase(5_000);
        set_code(index, 1'b1);
        repeat (2 + offset) @(posedge clk);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        repeat (5) @(posedge clk);
        wait_ps(7_000);
        set_code(index, 1'b0);
        wait_ps(100_000);
        expected_events = expected;
        expected_level = '0;
        expected_level[index] = expected;
        check_count($sformatf("clear at rise offset %0d of code bit %0d", offset, index));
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
        expected_events = expected;
        check_count($sformatf("clear at rise offset %0d", offset));
    endtask

    // -----------------------------------------------------------------------
    // Test sequence
    // -----------------------------------------------------------------------

    int phases[3]  = '{1, 10_000, PERIOD_PS - 1};
    int lengths[5] = '{40_000, 40_001, 60_000, 1_000_000, 9_000_000};
    int code_lengths[6] = '{40_000, 40_001, 60_000, 300_000, 3_000_000, 5_000_000};

    // codes of the spike, the -6 V pulse and the +5 V pulse
    logic [5:0] joint_codes[3]   = '{6'b000_011, 6'b111_000, 6'b111_111};
    int         joint_spreads[4] = '{0, 300, 1_400, 2_000};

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
        expected_events = 0;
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
            expected_events = 0;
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
        expected_events = 1;
        check_count("flag high across reset");

        // code pulses on every bit, 40 ns to 5 us at the edge phases, then
        // shorter than a clock period, each checked on its own
        for (int index = 0; index < 6; index++) begin
            foreach (phases[p])
                foreach (code_lengths[l]) begin
                    at_phase(phases[p]);
                    code_pulse(index, 0, code_lengths[l]);
                    wait_ps(40_000);
                end
            check_count($sformatf("pulses on code bit %0d", index));
            firmware_clear();

            for (int i = 0; i < 20; i++) begin
                code_pulse(index, random_range(60_000, 200_000), random_range(1, PERIOD_PS - 1));
                check_count($sformatf("short pulse on code bit %0d", index));
                firmware_clear();
            end
        end

        // disturbances in small groups, codes rising over 0 to 5 ns
        for (int group = 0; group < 60; group++) begin
            int up_level;
            int dn_level;
            int highest_up;
            int highest_dn;

            highest_up = 0;
            highest_dn = 0;
            repeat (random_range(1, 4)) begin
                case (random_range(0, 3))
                    0:       begin up_level = random_range(1, 3); dn_level = 0; end
                    1:       begin up_level = 0; dn_level = random_range(1, 3); end
                    2:       begin up_level = random_range(1, 3); dn_level = random_range(1, 3); end
                    default: begin up_level = 0; dn_level = 3; end
                endcase
                disturbance(up_level, dn_level, group % 5 == 0 ? 0 : random_range(0, 5_000),
                            random_range(40_000, 2_000_000));
                if (up_level > highest_up)
                    highest_up = up_level;
                if (dn_level > highest_dn)
                    highest_dn = dn_level;
            end
            check_count($sformatf("disturbance group %0d", group));
            if (level_up !== thermometer(highest_up) || level_dn !== thermometer(highest_dn))
                fail($sformatf("group %0d: level_dn %b level_up %b, highest levels %0d %0d",
                               group, level_dn, level_up, highest_dn, highest_up));
            firmware_clear();
        end

        // clear one cycle before, in and after the cycle of a code rise
        for (int index = 0; index < 6; index++)
            for (int offset = -1; offset <= 1; offset++)
                clear_against_code_rise(index, offset, offset <= 0);

        // clear 1 us into 2 us code pulses, bit by bit and all at once
        for (int index = 0; index < 6; index++) begin
            at_phase(random_range(1, PERIOD_PS - 1));
            set_code(index, 1'b1);
            wait_ps(1_000_000);
            firmware_clear();
            wait_ps(1_000_000);
            set_code(index, 1'b0);
            wait_ps(100_000);
            check_count($sformatf("clear while code bit %0d is high", index));
        end
        at_phase(random_range(1, PERIOD_PS - 1));
        for (int index = 0; index < 6; index++)
            set_code(index, 1'b1);
        wait_ps(1_000_000);
        firmware_clear();
        wait_ps(1_000_000);
        for (int index = 0; index < 6; index++)
            set_code(index, 1'b0);
        wait_ps(100_000);
        check_count("clear while both codes are high");

        // clear between the rises of one code
        for (int index = 0; index < 6; index++)
            if (index % 3 != 2)
                for (int offset = 0; offset <= 1; offset++)
                    clear_between_code_rises(index, offset);

        // reset across code pulses: a bit still high at release is a rise,
        // one that falls while reset is asserted is not
        at_phase(2_000);
        for (int index = 0; index < 5; index++)
            set_code(index, 1'b1);
        wait_ps(30_000);
        set_reset(1'b0);
        wait_ps(25_000);
        set_code(4, 1'b0);
        wait_ps(10_000);
        set_code(5, 1'b1);
        repeat (3) @(posedge clk);
        wait_ps(9_000);
        set_reset(1'b1);
        repeat (6) @(posedge clk);
        for (int index = 0; index < 6; index++)
            set_code(index, 1'b0);
        wait_ps(100_000);
        expected_events = 1;
        expected_level = 6'b101_111;
        check_count("codes high across reset");
        firmware_clear();

        // a code bit rising alone is one event
        for (int index = 0; index < 6; index++) begin
            at_phase(random_range(1, PERIOD_PS - 1));
            code_pulse(index, 0, 500_000);
            wait_ps(100_000);
            check_count($sformatf("code bit %0d alone", index));
            firmware_clear();
        end

        // the flag with the codes of the spike, the -6 V pulse and the +5 V
        // pulse, rising 0 to 2 ns after it, with a clock edge between them
        foreach (joint_codes[j])
            foreach (joint_spreads[k])
                joint_rises(joint_codes[j], joint_spreads[k]);

        // a second input 0 to MERGE_CYCLES + 1 cycles after the first
        for (int cycles = 0; cycles <= MERGE_CYCLES + 1; cycles++) begin
            rises_apart(0, 1, cycles);
            rises_apart(1, 0, cycles);
            rises_apart(4, 3, cycles);
            rises_apart(6, 0, cycles);
        end

        // one input rising twice inside the window
        for (int index = 0; index < 7; index++)
            repeat_in_window(index);

        // clear in the event's cycle, in the merged rise's cycle and after
        for (int offset = 0; offset <= 2; offset++)
            clear_across_merge(offset);

        // reset inside the window: the next rise is an event of its own
        reset_in_window();

        // cases the model must have seen
        if (clears_with_rise == 0)
            fail("no clear met a rise");
        if (clears_without_rise == 0)
            fail("no clear without a rise");
        if (saturated_rises == 0)
            fail("no rise at a count of 255");
        if (resets_with_count == 0)
            fail("no reset with a count held");
        if (levels_seen != 6'b111_111)
            fail($sformatf("rises seen on code bits %b only", levels_seen));
        if (clears_with_code_rise == 0)
            fail("no clear met a code rise");
        if (clears_with_code_high == 0)
            fail("no clear while a code bit was high");
        if (clears_between_code_rises == 0)
            fail("no clear between the rises of one code");
        if (joint_code_rises == 0)
            fail("no two bits of a code rose in one cycle");
        if (split_code_rises == 0)
            fail("no two bits of a code rose in successive cycles");
        if (release_code_rises == 0)
            fail("no code bit high at reset release");

        if (code_events == 0)
            fail("no event of code bits alone");
        if (flag_code_events == 0)
            fail("no event of the flag with code bits");
        if (merged_rises == 0)
            fail("no rise merged into an event");
        if (last_window_merges == 0)
            fail("no rise merged in the window's last cycle");
        if (rises_after_window == 0)
            fail("no rise in the cycle after a window");
        if (repeats_in_window == 0)
            fail("no input rose twice in a window");
        if (clears_before_merge == 0)
            fail("no clear in an event's cycle before a merged rise");
        if (clears_with_merge == 0)
            fail("no clear in a merged rise's cycle");

        $display("clears with an event %0d, without %0d, events at 255 %0d, resets mid-count %0d",
                 clears_with_rise, clears_without_rise, saturated_rises, resets_with_count);
        $display("clears with a code rise %0d, with a code bit high %0d, between code rises %0d",
                 clears_with_code_rise, clears_with_code_high, clears_between_code_rises);
        $display("code rises in one cycle %0d, in successive cycles %0d, at reset release %0d",
                 joint_code_rises, split_code_rises, release_code_rises);
        $display("events of codes alone %0d, of the flag with codes %0d, merged rises %0d",
                 code_events, flag_code_events, merged_rises);
        $display("merges in the last cycle %0d, rises after a window %0d, repeats %0d",
                 last_window_merges, rises_after_window, repeats_in_window);
        $display("clears in an event's cycle before a merge %0d, in a merge's cycle %0d",
                 clears_before_merge, clears_with_merge);
        $display("failures = %0d", failures);
        $finish;
    end

    // ---------------------------------------------------------------------
    // Event merge
    // ---------------------------------------------------------------------

    // Input 0 is the flag, inputs 1 to 6 are code bits 0 to 5.
    task automatic set_input(int index, logic value);
        if (index == 0)
            set_flag(value);
        else
            set_code(index - 1, value);
    endtask

    // The flag rises 1 ps to 2 ns before an edge and the code bits spread_ps
    // after it, so that the two sides reach the counter in the same cycle or
    // in successive ones.
    task automatic joint_rises(logic [5:0] bits, int spread_ps);
        at_phase(PERIOD_PS - (spread_ps > 1 ? spread_ps / 2 : 1));
        set_flag(1'b1);
        wait_ps(spread_ps);
        foreach (bits[b])
            if (bits[b])
                set_code(b, 1'b1);
        wait_ps(1_000_000);
        set_flag(1'b0);
        code = '0;
        wait_ps(100_000);
        expected_events = 1;
        expected_level  = bits;
        check_count($sformatf("flag with codes %b %b, %0d ps apart",
                              bits[5:3], bits[2:0], spread_ps));
        firmware_clear();
    endtask

    // Both inputs rise 5 ns after an edge, the second a whole number of
    // cycles after the first.
    task automatic rises_apart(int first, int second, int cycles);
        at_phase(5_000);
        set_input(first, 1'b1);
        repeat (cycles) @(posedge clk);
        if (cycles > 0)
            wait_ps(5_000);
        set_input(second, 1'b1);
        wait_ps(300_000);
        set_input(first, 1'b0);
        set_input(second, 1'b0);
        wait_ps(100_000);
        expected_events = cycles <= MERGE_CYCLES ? 1 : 2;
        expected_level  = '0;
        if (first > 0)
            expected_level[first - 1] = 1'b1;
        if (second > 0)
            expected_level[second - 1] = 1'b1;
        check_count($sformatf("input %0d %0d cycles after input %0d", second, cycles, first));
        firmware_clear();
    endtask

    // Rises two cycles apart on one input, with another input merged between
    // them. The second rise is a new event.
    task automatic repeat_in_window(int index);
        int other;

        other = index == 0 ? 1 : 0;
        at_phase(5_000);
        set_input(index, 1'b1);
        wait_ps(20_000);
        set_input(other, 1'b1);
        wait_ps(10_000);
        set_input(index, 1'b0);
        wait_ps(10_000);
        set_input(index, 1'b1);
        wait_ps(300_000);
        set_input(index, 1'b0);
        set_input(other, 1'b0);
        wait_ps(100_000);
        expected_events = 2;
        expected_level  = '0;
        if (index > 0)
            expected_level[index - 1] = 1'b1;
        if (other > 0)
            expected_level[other - 1] = 1'b1;
        check_count($sformatf("input %0d twice in a window", index));
        firmware_clear();
    endtask

    // The flag rises 5 ns after an edge and up0 one cycle later. Their rises
    // reach the counter at the third and fourth edges after the flag's, and
    // clear is held across edge 3 + offset. A merged rise is never counted,
    // even after a clear.
    task automatic clear_across_merge(int offset);
        at_phase(5_000);
        set_flag(1'b1);
        @(posedge clk);
        wait_ps(5_000);
        set_code(0, 1'b1);
        repeat (1 + offset) @(posedge clk);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        wait_ps(300_000);
        set_flag(1'b0);
        set_code(0, 1'b0);
        wait_ps(100_000);
        expected_events = offset == 0;
        expected_level  = {5'b0, offset <= 1};
        check_count($sformatf("clear at merge offset %0d", offset));
        firmware_clear();
    endtask

    // The flag's event is counted and reset falls one cycle later. The flag
    // falls during reset, and up0, already high at the release, is an event
    // of its own.
    task automatic reset_in_window();
        at_phase(5_000);
        set_flag(1'b1);
        repeat (3) @(posedge clk);
        @(negedge clk);
        if (count !== 8'd1)
            fail($sformatf("count %0d before the reset in a window", count));
        set_code(0, 1'b1);
        @(posedge clk);
        wait_ps(3_000);
        set_reset(1'b0);
        wait_ps(20_000);
        set_flag(1'b0);
        @(posedge clk);
        wait_ps(9_000);
        set_reset(1'b1);
        repeat (6) @(posedge clk);
        set_code(0, 1'b0);
        wait_ps(100_000);
        expected_events = 1;
        expected_level  = 6'b000_001;
        check_count("reset inside a window");
        firmware_clear();
    endtask

    task automatic burst(int high_ps);
        at_phase(random_range(1, PERIOD_PS - 1));
        repeat (75)
            flag_pulse(high_ps, 10_000_000 - high_ps);
        check_count($sformatf("burst of %0d ns flags", high_ps / 1000));
        firmware_clear();
    endtask

    // The lower bit rises 2 ns before an edge and the upper bit 3 ns after
    // it, so their rises reach the level register one cycle apart. A clear
    // across the upper rise keeps that rise alone (offset 1) and no event,
    // since the rise is merged, and one across the lower rise keeps both
    // and the event (offset 0).
    task automatic clear_between_code_rises(int index, int offset);
        at_phase(PERIOD_PS - 2_000);
        set_code(index, 1'b1);
        wait_ps(5_000);
        set_code(index + 1, 1'b1);
        repeat (1 + offset) @(posedge clk);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        wait_ps(500_000);
        set_code(index + 1, 1'b0);
        set_code(index, 1'b0);
        wait_ps(100_000);
        expected_events = offset == 0;
        expected_level = '0;
        expected_level[index + 1] = 1'b1;
        expected_level[index]     = offset == 0;
        check_count($sformatf("clear between rises of code bits %0d and %0d, offset %0d",
                              index, index + 1, offset));
        firmware_clear();
    endtask

endmodule
